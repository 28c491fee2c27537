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
T {unit sources} -200 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -560 0 0 {name=MU1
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
C {devices/lab_pin.sym} -180 -590 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -220 -560 0 0 {name=l9 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} -180 -530 0 1 {name=l10 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} -180 -560 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 -560 0 0 {name=MU2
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
C {devices/lab_pin.sym} 80 -590 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 40 -560 0 0 {name=l13 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 80 -530 0 1 {name=l14 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} 80 -560 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -560 0 0 {name=MU3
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
C {devices/lab_pin.sym} 340 -590 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 -560 0 0 {name=l17 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 340 -530 0 1 {name=l18 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} 340 -560 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 -560 0 0 {name=MU4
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
C {devices/lab_pin.sym} 600 -590 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 560 -560 0 0 {name=l21 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 600 -530 0 1 {name=l22 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} 600 -560 0 1 {name=l23 sig_type=std_logic lab=vdd}
T {project unit W=1 L=20, Vov near 0.5 V at 0.25 uA for matching and 1/f noise} -200 -480 0 0 0.25 0.25 {}
T {cascode} -200 -390 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -320 0 0 {name=MC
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
C {devices/lab_pin.sym} -180 -350 0 1 {name=l24 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} -220 -320 0 0 {name=l25 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} -180 -290 0 1 {name=l26 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -180 -320 0 1 {name=l27 sig_type=std_logic lab=vdd}
T {W=2 L=2, Vsg 0.62 V to 0.90 V over corners, so vpc = vdd - 1.4 V sits mid-window} -50 -330 0 0 0.25 0.25 {}
T {steering} -200 -210 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -140 0 0 {name=MSX
L=0.5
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
C {devices/lab_pin.sym} -180 -170 0 1 {name=l28 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -220 -140 0 0 {name=l29 sig_type=std_logic lab=bit}
C {devices/lab_pin.sym} -180 -110 0 1 {name=l30 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -180 -140 0 1 {name=l31 sig_type=std_logic lab=vdd}
T {W=1 L=0.5, about 4 fF of gate, under 1 fC a transition} -50 -150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -140 0 0 {name=MSD
L=0.5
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
C {devices/lab_pin.sym} 580 -170 0 1 {name=l32 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 540 -140 0 0 {name=l33 sig_type=std_logic lab=bit_b}
C {devices/lab_pin.sym} 580 -110 0 1 {name=l34 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 580 -140 0 1 {name=l35 sig_type=std_logic lab=vdd}
T {matches MSX so that the tail stays put} 710 -150 0 0 0.25 0.25 {}
T {dump diode} 560 -30 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 40 0 0 {name=MD
L=1
W=16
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
C {devices/lab_pin.sym} 580 10 0 1 {name=l36 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 540 40 0 0 {name=l37 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 580 70 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 40 0 1 {name=l39 sig_type=std_logic lab=vss}
T {W=16 L=1, 0.41 V at 1 uA and 27 C, near the summing node} 710 30 0 0 0.25 0.25 {}
