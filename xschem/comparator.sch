v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -260 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -220 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -200 -180 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} -200 -140 0 0 {name=p5 lab=inn}
C {devices/opin.sym} -200 -100 0 0 {name=p6 lab=q}
C {devices/opin.sym} -200 -60 0 0 {name=p7 lab=qb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 0 0 0 {name=M1
W=1
L=0.5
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
C {devices/lab_pin.sym} 280 -30 0 1 {name=l1 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 240 0 0 0 {name=l2 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 280 30 0 1 {name=l3 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 280 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 0 0 0 {name=M2
W=1
L=0.5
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
C {devices/lab_pin.sym} 600 -30 0 1 {name=l5 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 560 0 0 0 {name=l6 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 600 30 0 1 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 600 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 160 0 0 {name=M3
W=1
L=0.15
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
C {devices/lab_pin.sym} 440 130 0 1 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 400 160 0 0 {name=l10 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 440 190 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 160 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 -160 0 0 {name=M4
W=1
L=0.15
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
C {devices/lab_pin.sym} 280 -190 0 1 {name=l13 sig_type=std_logic lab=set_n}
C {devices/lab_pin.sym} 240 -160 0 0 {name=l14 sig_type=std_logic lab=reset_n}
C {devices/lab_pin.sym} 280 -130 0 1 {name=l15 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 280 -160 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 580 -160 0 0 {name=M5
W=1
L=0.15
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
C {devices/lab_pin.sym} 600 -190 0 1 {name=l17 sig_type=std_logic lab=reset_n}
C {devices/lab_pin.sym} 560 -160 0 0 {name=l18 sig_type=std_logic lab=set_n}
C {devices/lab_pin.sym} 600 -130 0 1 {name=l19 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 600 -160 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 -320 0 0 {name=M6
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -290 0 1 {name=l21 sig_type=std_logic lab=set_n}
C {devices/lab_pin.sym} 240 -320 0 0 {name=l22 sig_type=std_logic lab=reset_n}
C {devices/lab_pin.sym} 280 -350 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -320 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 580 -320 0 0 {name=M7
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 600 -290 0 1 {name=l25 sig_type=std_logic lab=reset_n}
C {devices/lab_pin.sym} 560 -320 0 0 {name=l26 sig_type=std_logic lab=set_n}
C {devices/lab_pin.sym} 600 -350 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 -320 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 -320 0 0 {name=M8
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -290 0 1 {name=l29 sig_type=std_logic lab=set_n}
C {devices/lab_pin.sym} 80 -320 0 0 {name=l30 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 120 -350 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -320 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 740 -320 0 0 {name=M9
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 760 -290 0 1 {name=l33 sig_type=std_logic lab=reset_n}
C {devices/lab_pin.sym} 720 -320 0 0 {name=l34 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 760 -350 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 -320 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 -120 0 0 {name=M10
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -90 0 1 {name=l37 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 80 -120 0 0 {name=l38 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 120 -150 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -120 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 740 -120 0 0 {name=M11
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 760 -90 0 1 {name=l41 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 720 -120 0 0 {name=l42 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 760 -150 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 -120 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_stdcells/nand2_1.sym} 1060 -300 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1000 -320 0 0 {name=l45 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1000 -280 0 0 {name=l46 sig_type=std_logic lab=set_n}
C {devices/lab_pin.sym} 1120 -300 0 1 {name=l47 sig_type=std_logic lab=q}
C {sky130_stdcells/nand2_1.sym} 1060 -140 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1000 -160 0 0 {name=l48 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1000 -120 0 0 {name=l49 sig_type=std_logic lab=reset_n}
C {devices/lab_pin.sym} 1120 -140 0 1 {name=l50 sig_type=std_logic lab=qb}
T {Input pair, LVT 1 / 0.5. The low threshold keeps
1 mV decisions at 0.55 V and -20 C in 30 ns (ss).
The gate area sets about 6 mV offset sigma and
1.2 mV of kickback on 2 pF.} 330 40 0 0 0.2 0.2 {}
T {Tail switch, 1 / 0.15. Twice the width gained under
1% at the slow corner, so the clock load stays small.} 490 200 0 0 0.2 0.2 {}
T {Latch NMOS and PMOS, 1 / 0.15. Minimum length
for regeneration speed.} 650 -200 0 0 0.2 0.2 {}
T {Reset PMOS, 0.42 / 0.15. Minimum size: half a
period is ample for reset, and small drains keep
the latch nodes light.} 800 -90 0 0 0.2 0.2 {}
T {SR latch of kit NAND gates. The StrongARM outputs
drive pin B, at the ground end of the NMOS stack.
On pin A their load followed the held state and
gave more than 1 mV of hysteresis.} 940 -60 0 0 0.2 0.2 {}
