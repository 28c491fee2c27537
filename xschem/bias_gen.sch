v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=ibias}
C {devices/opin.sym} -400 -340 0 0 {name=p4 lab=vpc}
C {devices/opin.sym} -400 -320 0 0 {name=p5 lab=vgg}
C {devices/opin.sym} -400 -300 0 0 {name=p6 lab=vcm}
C {devices/opin.sym} -400 -280 0 0 {name=p7 lab=vref}
T {Bias generator} -400 -500 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=MPD1 L=20 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
T {project PMOS unit, Vov about 0.5 V at 0.25 uA} 60 -165 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -200 0 0 {name=MPD2 L=20 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l5 lab=ibias}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l8 lab=vdd}
T {unit} 260 -165 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -200 0 0 {name=MPG L=20 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l9 lab=vgg}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l10 lab=ibias}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l12 lab=vdd}
T {unit, 0.25 uA into the stack} 460 -165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MB L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l13 lab=vgg}
C {devices/lab_pin.sym} 380 0 0 0 {name=l14 lab=vgg}
C {devices/lab_pin.sym} 420 30 0 1 {name=l15 lab=vcm}
C {devices/lab_pin.sym} 420 0 0 1 {name=l16 lab=vss}
T {replica of M1 at a quarter of its current} 460 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=MA L=20 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l17 lab=vcm}
C {devices/lab_pin.sym} 380 200 0 0 {name=l18 lab=vcm}
C {devices/lab_pin.sym} 420 230 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 420 200 0 1 {name=l20 lab=vss}
T {sets X; centres it between M1 and M2 saturation} 460 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=CGG model=cap_mim_m3_1 W=22.5 L=22.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l21 lab=vgg}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l22 lab=vss}
T {vgg decoupling, 1 pF} 1230 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -800 0 0 {name=MPC1 L=20 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -770 0 1 {name=l23 lab=vpc1}
C {devices/lab_pin.sym} 1380 -800 0 0 {name=l24 lab=vpc}
C {devices/lab_pin.sym} 1420 -830 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1420 -800 0 1 {name=l26 lab=vdd}
T {four units in series put vpc near vdd - 1.4 V} 1460 -765 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -600 0 0 {name=MPC2 L=20 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -570 0 1 {name=l27 lab=vpc2}
C {devices/lab_pin.sym} 1380 -600 0 0 {name=l28 lab=vpc}
C {devices/lab_pin.sym} 1420 -630 0 1 {name=l29 lab=vpc1}
C {devices/lab_pin.sym} 1420 -600 0 1 {name=l30 lab=vdd}
T {stacked unit} 1460 -565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -400 0 0 {name=MPC3 L=20 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -370 0 1 {name=l31 lab=vpc3}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l32 lab=vpc}
C {devices/lab_pin.sym} 1420 -430 0 1 {name=l33 lab=vpc2}
C {devices/lab_pin.sym} 1420 -400 0 1 {name=l34 lab=vdd}
T {stacked unit} 1460 -365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -200 0 0 {name=MPC4 L=20 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l35 lab=vpc}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l36 lab=vpc}
C {devices/lab_pin.sym} 1420 -230 0 1 {name=l37 lab=vpc3}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=l38 lab=vdd}
T {stacked unit} 1460 -165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 200 0 0 {name=MC L=20 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l39 lab=vpc}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l40 lab=vcm}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l42 lab=vss}
T {copy of MA, sinks 0.25 uA} 1460 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -200 0 0 {name=MPR L=20 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 -170 0 1 {name=l43 lab=vref}
C {devices/lab_pin.sym} 2180 -200 0 0 {name=l44 lab=ibias}
C {devices/lab_pin.sym} 2220 -230 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 2220 -200 0 1 {name=l46 lab=vdd}
T {unit, 0.25 uA} 2260 -165 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 -100 0 0 {name=RREF1 W=0.35 L=530 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 -130 0 1 {name=l47 lab=vref}
C {devices/lab_pin.sym} 2200 -70 0 1 {name=l48 lab=vref1}
C {devices/lab_pin.sym} 2180 -100 0 0 {name=l49 lab=vss}
T {about 1.6 MOhm in all: vref = vcm + 0.4 V, less where R runs low at ss} 2230 -65 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 100 0 0 {name=RREF2 W=0.35 L=530 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 70 0 1 {name=l50 lab=vref1}
C {devices/lab_pin.sym} 2200 130 0 1 {name=l51 lab=vref2}
C {devices/lab_pin.sym} 2180 100 0 0 {name=l52 lab=vss}
T {segment} 2230 135 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 300 0 0 {name=RREF3 W=0.35 L=530 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 270 0 1 {name=l53 lab=vref2}
C {devices/lab_pin.sym} 2200 330 0 1 {name=l54 lab=vrefm}
C {devices/lab_pin.sym} 2180 300 0 0 {name=l55 lab=vss}
T {segment} 2230 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 600 0 0 {name=MAR L=20 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 570 0 1 {name=l56 lab=vrefm}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l57 lab=vrefm}
C {devices/lab_pin.sym} 2220 630 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 2220 600 0 1 {name=l59 lab=vss}
T {copy of MA, so vref follows X} 2260 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=CREF model=cap_mim_m3_1 W=22.5 L=22.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -30 0 1 {name=l60 lab=vref}
C {devices/lab_pin.sym} 2400 30 0 1 {name=l61 lab=vss}
T {holds vref against comparator kickback} 2430 35 0 0 0.2 0.2 {}
