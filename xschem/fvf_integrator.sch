v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=x}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=a_drive}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=a_gate}
C {devices/ipin.sym} -400 -300 0 0 {name=p6 lab=vgg}
C {devices/ipin.sym} -400 -280 0 0 {name=p7 lab=vpb}
C {devices/iopin.sym} -400 -260 0 0 {name=p8 lab=y}
T {FVF integrator core} -400 -500 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=MIB1 L=20 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l1 lab=a_drive}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=vpb}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
T {IB unit 0.25 uA, long for matching and noise} 60 -165 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -200 0 0 {name=MIB2 L=20 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l5 lab=a_drive}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l6 lab=vpb}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l8 lab=vdd}
T {IB unit} 260 -165 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -200 0 0 {name=MIB3 L=20 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l9 lab=a_drive}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l10 lab=vpb}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l12 lab=vdd}
T {IB unit} 460 -165 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -200 0 0 {name=MIB4 L=20 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l13 lab=a_drive}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l14 lab=vpb}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l16 lab=vdd}
T {IB unit} 660 -165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l17 lab=a_drive}
C {devices/lab_pin.sym} -20 0 0 0 {name=l18 lab=vgg}
C {devices/lab_pin.sym} 20 30 0 1 {name=l19 lab=x}
C {devices/lab_pin.sym} 20 0 0 1 {name=l20 lab=vss}
T {weak inversion at 1 uA, Vdsat near 0.1 V} 60 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=M2AT L=20 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l21 lab=x}
C {devices/lab_pin.sym} 180 200 0 0 {name=l22 lab=a_gate}
C {devices/lab_pin.sym} 220 230 0 1 {name=l23 lab=m2a_mid}
C {devices/lab_pin.sym} 220 200 0 1 {name=l24 lab=vss}
T {L 40 in two halves: high Vov for low gm, area for flicker} 260 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 400 0 0 {name=M2AB L=20 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 1 {name=l25 lab=m2a_mid}
C {devices/lab_pin.sym} 180 400 0 0 {name=l26 lab=a_gate}
C {devices/lab_pin.sym} 220 430 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 220 400 0 1 {name=l28 lab=vss}
T {lower half} 260 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=M2BT L=20 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l29 lab=x}
C {devices/lab_pin.sym} 380 200 0 0 {name=l30 lab=a_gate}
C {devices/lab_pin.sym} 420 230 0 1 {name=l31 lab=m2b_mid}
C {devices/lab_pin.sym} 420 200 0 1 {name=l32 lab=vss}
T {M2 unit, upper} 460 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 400 0 0 {name=M2BB L=20 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 1 {name=l33 lab=m2b_mid}
C {devices/lab_pin.sym} 380 400 0 0 {name=l34 lab=a_gate}
C {devices/lab_pin.sym} 420 430 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 420 400 0 1 {name=l36 lab=vss}
T {lower} 460 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 200 0 0 {name=M2CT L=20 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=l37 lab=x}
C {devices/lab_pin.sym} 580 200 0 0 {name=l38 lab=a_gate}
C {devices/lab_pin.sym} 620 230 0 1 {name=l39 lab=m2c_mid}
C {devices/lab_pin.sym} 620 200 0 1 {name=l40 lab=vss}
T {M2 unit, upper} 660 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 400 0 0 {name=M2CB L=20 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 1 {name=l41 lab=m2c_mid}
C {devices/lab_pin.sym} 580 400 0 0 {name=l42 lab=a_gate}
C {devices/lab_pin.sym} 620 430 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 620 400 0 1 {name=l44 lab=vss}
T {lower} 660 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 200 0 0 {name=M3T L=20 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=l45 lab=x3}
C {devices/lab_pin.sym} 780 200 0 0 {name=l46 lab=a_gate}
C {devices/lab_pin.sym} 820 230 0 1 {name=l47 lab=m3_mid}
C {devices/lab_pin.sym} 820 200 0 1 {name=l48 lab=vss}
T {M3, one M2 unit} 860 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 400 0 0 {name=M3B L=20 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 1 {name=l49 lab=m3_mid}
C {devices/lab_pin.sym} 780 400 0 0 {name=l50 lab=a_gate}
C {devices/lab_pin.sym} 820 430 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 820 400 0 1 {name=l52 lab=vss}
T {lower} 860 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MC3 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l53 lab=y}
C {devices/lab_pin.sym} 780 0 0 0 {name=l54 lab=vgg}
C {devices/lab_pin.sym} 820 30 0 1 {name=l55 lab=x3}
C {devices/lab_pin.sym} 820 0 0 1 {name=l56 lab=vss}
T {M1 size, so x3 stays at X up to the largest M3 current and the ratio holds at ff} 860 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -200 0 0 {name=M7A L=20 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l57 lab=y}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l58 lab=vpb}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l60 lab=vdd}
T {(IB + IREF)/3 = 0.5 uA in two units} 1060 -165 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -200 0 0 {name=M7B L=20 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l61 lab=y}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l62 lab=vpb}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l64 lab=vdd}
T {M7 unit} 1260 -165 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 200 0 0 {name=C1 model=cap_mim_m3_1 W=22.5 L=22.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 170 0 1 {name=l65 lab=y}
C {devices/lab_pin.sym} 1400 230 0 1 {name=l66 lab=vss}
T {half of 2 pF} 1430 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 200 0 0 {name=C2 model=cap_mim_m3_1 W=22.5 L=22.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 170 0 1 {name=l67 lab=y}
C {devices/lab_pin.sym} 1600 230 0 1 {name=l68 lab=vss}
T {half of 2 pF} 1630 235 0 0 0.2 0.2 {}
