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
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -200 0 0 {name=CFF model=cap_mim_m3_1 W=10.5 L=10.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -230 0 1 {name=l53 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1200 -170 0 1 {name=l54 sig_type=std_logic lab=plate}
T {about 230 fF from the return plate to the FVF's node A. It lifts A toward the level that M2 needs as the DAC enters X, so the FVF loses less charge through R at that edge. The plate swings from vss to the return level, about 130 fC at tt_1v80_27. Plates of 137 fF and 180 fF left the same-sign charge at ff_1v98_85_rc_low at -1.97 fC and -1.60 fC. Top plate on A} 1250 -210 0 0 0.25 0.25 {}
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
T {return level} 1800 100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 180 0 0 {name=MQ1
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
C {devices/lab_pin.sym} 1820 150 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 180 0 0 {name=l101 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 1820 210 0 1 {name=l102 sig_type=std_logic lab=feed1}
C {devices/lab_pin.sym} 1820 180 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 300 0 0 {name=MQ2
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
C {devices/lab_pin.sym} 1820 270 0 1 {name=l104 sig_type=std_logic lab=feed1}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l105 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l106 sig_type=std_logic lab=feed2}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 420 0 0 {name=MQ3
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
C {devices/lab_pin.sym} 1820 390 0 1 {name=l108 sig_type=std_logic lab=feed2}
C {devices/lab_pin.sym} 1780 420 0 0 {name=l109 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 1820 450 0 1 {name=l110 sig_type=std_logic lab=feed3}
C {devices/lab_pin.sym} 1820 420 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 540 0 0 {name=MQ4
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
C {devices/lab_pin.sym} 1820 510 0 1 {name=l112 sig_type=std_logic lab=feed3}
C {devices/lab_pin.sym} 1780 540 0 0 {name=l113 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l114 sig_type=std_logic lab=level_gate}
C {devices/lab_pin.sym} 1820 540 0 1 {name=l115 sig_type=std_logic lab=vdd}
T {four vpb units in series, 59 nA at every corner, the reference current of the level} 1950 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 720 0 0 {name=MR
L=1
W=1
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
C {devices/lab_pin.sym} 1820 690 0 1 {name=l116 sig_type=std_logic lab=level_gate}
C {devices/lab_pin.sym} 1780 720 0 0 {name=l117 sig_type=std_logic lab=level_gate}
C {devices/lab_pin.sym} 1820 750 0 1 {name=l118 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 1820 720 0 1 {name=l119 sig_type=std_logic lab=vss}
T {W=1 L=1 replica of MF at 0.85 of MF's current density and the same body bias, so MF's source settles 10 mV above the replica level} 1950 710 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 840 0 0 {name=ME
L=4
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 810 0 1 {name=l120 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 1780 840 0 0 {name=l121 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 1820 870 0 1 {name=l122 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 840 0 1 {name=l123 sig_type=std_logic lab=vss}
T {W=1 L=4 standard-threshold diode at 59 nA. It sets the level at 0.57 V, 0.62 V and 0.51 V at tt, ss and ff, and leaves MQ4 0.24 V against 0.18 V of Vdsat at ss_1v62_m20. An lvt diode would put the level near 0.39 V and need a larger plate} 1950 830 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 300 0 0 {name=CG model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 270 0 1 {name=l124 sig_type=std_logic lab=level_gate}
C {devices/lab_pin.sym} 2600 330 0 1 {name=l125 sig_type=std_logic lab=vss}
T {0.5 pF, so level_gate sits 43 dB to 56 dB under vdd at 1 MHz over the corners and moves by 0.2 mV at most as the plate draws charge} 2650 290 0 0 0.25 0.25 {}
T {follower} 2600 500 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 580 0 0 {name=MF
L=1
W=2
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
C {devices/lab_pin.sym} 2620 550 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2580 580 0 0 {name=l127 sig_type=std_logic lab=level_gate}
C {devices/lab_pin.sym} 2620 610 0 1 {name=l128 sig_type=std_logic lab=level}
C {devices/lab_pin.sym} 2620 580 0 1 {name=l129 sig_type=std_logic lab=vss}
T {W=2 L=1 follower from vdd. No loop moves its gate, so after each plate edge the level settles back to the same value whatever the transition density. Its standing current sets the tail of that recovery, C n Vt / I, and the plate settles within about 0.3 us. A W=4 L=4 follower cut the level's supply ripple by 4 dB, but its gate capacitance moved level_gate by 2 mV to 4 mV with the density} 2750 570 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 700 0 0 {name=MB
L=4
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 670 0 1 {name=l130 sig_type=std_logic lab=level}
C {devices/lab_pin.sym} 2580 700 0 0 {name=l131 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 2620 730 0 1 {name=l132 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 700 0 1 {name=l133 sig_type=std_logic lab=vss}
T {W=2 L=4 mirror of ME, the follower's standing current of 131 nA to 146 nA over the corners. At 59 nA with 0.2 pF at the level the recovery still moved the current into y three clocks after the edge, and the hold phase of dc3 could not read the resistance at y} 2750 690 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 820 0 0 {name=CR model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 790 0 1 {name=l134 sig_type=std_logic lab=level}
C {devices/lab_pin.sym} 2600 850 0 1 {name=l135 sig_type=std_logic lab=vss}
T {50 fF at the level. A larger reservoir lengthens the recovery and feeds its tail into A} 2650 810 0 0 0.25 0.25 {}
T {plate driver} 1800 1100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1180 0 0 {name=MP
L=0.35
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
C {devices/lab_pin.sym} 1820 1150 0 1 {name=l136 sig_type=std_logic lab=level}
C {devices/lab_pin.sym} 1780 1180 0 0 {name=l137 sig_type=std_logic lab=bit}
C {devices/lab_pin.sym} 1820 1210 0 1 {name=l138 sig_type=std_logic lab=plate}
C {devices/lab_pin.sym} 1820 1180 0 1 {name=l139 sig_type=std_logic lab=level}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1300 0 0 {name=MN
L=0.5
W=0.42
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
C {devices/lab_pin.sym} 1820 1270 0 1 {name=l140 sig_type=std_logic lab=plate}
C {devices/lab_pin.sym} 1780 1300 0 0 {name=l141 sig_type=std_logic lab=bit}
C {devices/lab_pin.sym} 1820 1330 0 1 {name=l142 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 1300 0 1 {name=l143 sig_type=std_logic lab=vss}
T {inverter on bit, so the plate sits at the level while the DAC feeds X. The PMOS well is on the level to keep vdd off the plate. MP is W=1 L=0.35 because its gate drive is only the level, 0.51 V to 0.62 V} 1950 1170 0 0 0.25 0.25 {}
T {W=0.42 L=0.5. Its gate swings the full bit, so even at this size it is far stronger than MP} 1950 1290 0 0 0.25 0.25 {}
