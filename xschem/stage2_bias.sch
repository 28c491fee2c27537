v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------------
* stage2_bias.sch   vpb2, vgg2 and vnb2 lines of stage 2
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=vnb}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=order}
C {devices/ipin.sym} -400 -440 0 0 {name=p5 lab=order_b}
C {devices/opin.sym} -400 -400 0 0 {name=p6 lab=vpb2}
C {devices/opin.sym} -400 -360 0 0 {name=p7 lab=vgg2}
C {devices/opin.sym} -400 -320 0 0 {name=p8 lab=vnb2}
T {Stage 2 bias} -400 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=MPD L=20 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=vpb2}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l3 lab=vpb2}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
T {vpb2 diode, one project unit at 0.125 uA} 60 -165 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -200 0 0 {name=MPG2 L=20 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l6 lab=vpb2}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l7 lab=vgg2}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l8 lab=vdd}
T {one vpb2 unit, 0.125 uA into the vgg2 stack} 660 -165 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MPU L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l10 lab=order}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l11 lab=vpb2}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l12 lab=vdd}
T {holds vpb2 at vdd while order is low, which stops every vpb2 unit} 1260 -165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=MND L=20 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l13 lab=vpb2}
C {devices/lab_pin.sym} -20 100 0 0 {name=l14 lab=vnb2}
C {devices/lab_pin.sym} 20 130 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 100 0 1 {name=l16 lab=vss}
T {half of MA on vnb, sets the 0.125 uA of the vpb2 diode} 60 135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 100 0 0 {name=MB2 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 1 {name=l17 lab=vgg2}
C {devices/lab_pin.sym} 580 100 0 0 {name=l18 lab=vgg2}
C {devices/lab_pin.sym} 620 130 0 1 {name=l19 lab=x2_level}
C {devices/lab_pin.sym} 620 100 0 1 {name=l20 lab=vss}
T {replica of M1_2 at its density: W2 L1 at 0.125 uA against W8 L1 at 0.5 uA} 660 135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MVG L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l21 lab=vgg2}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l22 lab=order_b}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l24 lab=vss}
T {holds vgg2 low while order is low} 1260 135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MNS L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l25 lab=vnb}
C {devices/lab_pin.sym} -20 400 0 0 {name=l26 lab=order}
C {devices/lab_pin.sym} 20 430 0 1 {name=l27 lab=vnb2}
C {devices/lab_pin.sym} 20 400 0 1 {name=l28 lab=vss}
T {passes vnb to vnb2 in the second-order mode; vnb is low, so NMOS alone} 60 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MNP L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 1 {name=l29 lab=vnb2}
C {devices/lab_pin.sym} 580 400 0 0 {name=l30 lab=order_b}
C {devices/lab_pin.sym} 620 430 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 620 400 0 1 {name=l32 lab=vss}
T {holds vnb2 low while order is low, which stops every stage 2 sink} 660 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 400 0 0 {name=MA2 L=20 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l33 lab=x2_level}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l34 lab=x2_level}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l36 lab=vss}
T {W4 L20 at 0.125 uA sets X2 below X, for M1_2 at the smallest M2_2 current} 1260 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 700 0 0 {name=CGG2 model=cap_mim_m3_1 W=22.5 L=22.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 670 0 1 {name=l37 lab=vgg2}
C {devices/lab_pin.sym} 0 730 0 1 {name=l38 lab=vss}
T {vgg2 decoupling, 1 pF} 30 735 0 0 0.2 0.2 {}
