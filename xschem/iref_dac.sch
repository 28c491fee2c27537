v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------------
* iref_dac.sch   cascoded 1 uA feedback DAC with steering switches
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=vpb}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=vpc}
C {devices/ipin.sym} -400 -440 0 0 {name=p5 lab=bit}
C {devices/ipin.sym} -400 -400 0 0 {name=p6 lab=bit_b}
C {devices/opin.sym} -400 -360 0 0 {name=p7 lab=x}
C {devices/iopin.sym} -400 -320 0 0 {name=p8 lab=a}
T {unit sources} -200 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -680 0 0 {name=MU1
L=20
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -180 -710 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -220 -680 0 0 {name=l2 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} -180 -650 0 1 {name=l3 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} -180 -680 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 -680 0 0 {name=MU2
L=20
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 80 -710 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 40 -680 0 0 {name=l6 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 80 -650 0 1 {name=l7 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} 80 -680 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -680 0 0 {name=MU3
L=20
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 340 -710 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 -680 0 0 {name=l10 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 340 -650 0 1 {name=l11 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} 340 -680 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 -680 0 0 {name=MU4
L=20
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 600 -710 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 560 -680 0 0 {name=l14 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 600 -650 0 1 {name=l15 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} 600 -680 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {project unit W=1 L=20, Vov near 0.5 V at 0.25 uA for matching and 1/f noise} -200 -600 0 0 0.25 0.25 {}
T {cascode} -200 -500 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -420 0 0 {name=MC
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -180 -450 0 1 {name=l17 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} -220 -420 0 0 {name=l18 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} -180 -390 0 1 {name=l19 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -180 -420 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {W=2 L=2, Vsg 0.62 V to 0.90 V over corners, so vpc = vdd - 1.4 V sits mid-window} -50 -430 0 0 0.25 0.25 {}
T {steering} -200 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -220 0 0 {name=MSX
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -180 -250 0 1 {name=l21 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -220 -220 0 0 {name=l22 sig_type=std_logic lab=bit}
C {devices/lab_pin.sym} -180 -190 0 1 {name=l23 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -180 -220 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {W=2 L=0.5, eight times the W/L of MSD, so the tail sits 0.19 V to 0.22 V lower while the DAC feeds X} -50 -230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -220 0 0 {name=MSD
L=2
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -250 0 1 {name=l25 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 540 -220 0 0 {name=l26 sig_type=std_logic lab=bit_b}
C {devices/lab_pin.sym} 580 -190 0 1 {name=l27 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 580 -220 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {W=1 L=2, tail near 0.99 V in the dump state at ss_1v62_m20, which leaves MC 0.15 V} 710 -230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 -40 0 0 {name=MCT
L=2.1
W=1.2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -180 -70 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -220 -40 0 0 {name=l30 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -180 -10 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -180 -40 0 1 {name=l32 sig_type=std_logic lab=vss}
T {W=1.2 L=2.1 gate capacitor, inverted in both states. With CFF the FVF loses less charge through R at a transition, and the rest is returned as the tail falls while the DAC enters X, 4.7 fC to 4.9 fC at that edge. A MIM capacitor here would follow the cap corner, which runs low where R does} -150 -30 0 0 0.25 0.25 {}
T {feedforward} 1200 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -200 0 0 {name=CFF model=cap_mim_m3_1 W=5.25 L=5.25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -230 0 1 {name=l53 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1200 -170 0 1 {name=l54 sig_type=std_logic lab=bit_b}
T {55 fF from bit_b to the FVF's node A. It lifts A toward the level that M2 needs as the DAC enters X, so the FVF loses less charge through R at that edge. Top plate on A, bottom plate on the driven bit_b} 1250 -210 0 0 0.25 0.25 {}
T {dump diode and keep-alive} 560 100 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 180 0 0 {name=MD
L=1
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 580 150 0 1 {name=l33 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 540 180 0 0 {name=l34 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 580 210 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 180 0 1 {name=l36 sig_type=std_logic lab=vss}
T {W=8 L=1, about 0.44 V at 1 uA and 27 C, 60 mV to 85 mV under X over the corners} 710 170 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 180 0 0 {name=MK1
L=20
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 180 0 0 {name=l38 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 1220 210 0 1 {name=l39 sig_type=std_logic lab=keep1}
C {devices/lab_pin.sym} 1220 180 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=MK2
L=20
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l41 sig_type=std_logic lab=keep1}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l42 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l43 sig_type=std_logic lab=keep2}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 420 0 0 {name=MK3
L=20
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 390 0 1 {name=l45 sig_type=std_logic lab=keep2}
C {devices/lab_pin.sym} 1180 420 0 0 {name=l46 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l47 sig_type=std_logic lab=keep3}
C {devices/lab_pin.sym} 1220 420 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 540 0 0 {name=MK4
L=20
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 510 0 1 {name=l49 sig_type=std_logic lab=keep3}
C {devices/lab_pin.sym} 1180 540 0 0 {name=l50 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l51 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 1220 540 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {four units in series, about 40 nA, so the dump falls 0.1 V to 0.13 V instead of 0.3 V while the DAC feeds X} 1350 170 0 0 0.25 0.25 {}
