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
C {devices/opin.sym} -400 -300 0 0 {name=p6 lab=vnb}
C {devices/opin.sym} -400 -290 0 0 {name=p8 lab=vcm}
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
C {devices/lab_pin.sym} 420 30 0 1 {name=l15 lab=vnb}
C {devices/lab_pin.sym} 420 0 0 1 {name=l16 lab=vss}
T {replica of M1 at a quarter of its current} 460 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=MA L=20 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l17 lab=vnb}
C {devices/lab_pin.sym} 380 200 0 0 {name=l18 lab=vnb}
C {devices/lab_pin.sym} 420 230 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 420 200 0 1 {name=l20 lab=vss}
T {sets X and the vnb line of every NMOS copy} 460 235 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 1380 200 0 0 {name=l40 lab=vnb}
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
T {vcm replica FVF for the sensor} 3000 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -800 0 0 {name=MPV1 L=20 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 -830 0 1 {name=lv1 lab=vdd}
C {devices/lab_pin.sym} 2980 -800 0 0 {name=lv2 lab=ibias}
C {devices/lab_pin.sym} 3020 -770 0 1 {name=lv3 lab=vcm_pm}
C {devices/lab_pin.sym} 3020 -800 0 1 {name=lv4 lab=vdd}
T {half unit in two series units, 0.125 uA into node AV} 3060 -765 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -600 0 0 {name=MPV2 L=20 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 -630 0 1 {name=lv5 lab=vcm_pm}
C {devices/lab_pin.sym} 2980 -600 0 0 {name=lv6 lab=ibias}
C {devices/lab_pin.sym} 3020 -570 0 1 {name=lv7 lab=vcm_a}
C {devices/lab_pin.sym} 3020 -600 0 1 {name=lv8 lab=vdd}
T {lower half} 3060 -565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 -400 0 0 {name=MV1A L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 -430 0 1 {name=lv9 lab=vcm_a}
C {devices/lab_pin.sym} 2980 -400 0 0 {name=lv10 lab=vgg}
C {devices/lab_pin.sym} 3020 -370 0 1 {name=lv11 lab=vcm_s1}
C {devices/lab_pin.sym} 3020 -400 0 1 {name=lv12 lab=vss}
T {M1 replica: four W4 L1 in series at 0.125 uA keep M1's density, and W4 avoids the narrow-width shift of W1} 3060 -365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 -200 0 0 {name=MV1B L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 -230 0 1 {name=lv13 lab=vcm_s1}
C {devices/lab_pin.sym} 2980 -200 0 0 {name=lv14 lab=vgg}
C {devices/lab_pin.sym} 3020 -170 0 1 {name=lv15 lab=vcm_s2}
C {devices/lab_pin.sym} 3020 -200 0 1 {name=lv16 lab=vss}
T {series unit} 3060 -165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 0 0 0 {name=MV1C L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=lv17 lab=vcm_s2}
C {devices/lab_pin.sym} 2980 0 0 0 {name=lv18 lab=vgg}
C {devices/lab_pin.sym} 3020 30 0 1 {name=lv19 lab=vcm_s3}
C {devices/lab_pin.sym} 3020 0 0 1 {name=lv20 lab=vss}
T {series unit} 3060 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 200 0 0 {name=MV1D L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 170 0 1 {name=lv21 lab=vcm_s3}
C {devices/lab_pin.sym} 2980 200 0 0 {name=lv22 lab=vgg}
C {devices/lab_pin.sym} 3020 230 0 1 {name=lv23 lab=vcm}
C {devices/lab_pin.sym} 3020 200 0 1 {name=lv24 lab=vss}
T {series unit} 3060 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 0 0 0 {name=MV2A L=10 W=0.42 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -30 0 1 {name=lv25 lab=vcm}
C {devices/lab_pin.sym} 3580 0 0 0 {name=lv26 lab=vcm_a}
C {devices/lab_pin.sym} 3620 30 0 1 {name=lv27 lab=vcm_m}
C {devices/lab_pin.sym} 3620 0 0 1 {name=lv28 lab=vss}
T {sink, standard Vt and L 20 in two halves put AV about 0.25 V over vcm, so the stack stays saturated while sourcing} 3660 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 200 0 0 {name=MV2B L=10 W=0.42 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 170 0 1 {name=lu25 lab=vcm_m}
C {devices/lab_pin.sym} 3580 200 0 0 {name=lu26 lab=vcm_a}
C {devices/lab_pin.sym} 3620 230 0 1 {name=lu27 lab=vss}
C {devices/lab_pin.sym} 3620 200 0 1 {name=lu28 lab=vss}
T {lower half} 3660 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4200 -400 0 0 {name=RZ1 W=0.35 L=530 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4200 -430 0 1 {name=lv29 lab=vcm_a}
C {devices/lab_pin.sym} 4200 -370 0 1 {name=lv30 lab=vcm_z1}
C {devices/lab_pin.sym} 4180 -400 0 0 {name=lv31 lab=vss}
T {about 3 MOhm in six segments} 4230 -395 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4200 -200 0 0 {name=RZ2 W=0.35 L=530 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4200 -230 0 1 {name=lv32 lab=vcm_z1}
C {devices/lab_pin.sym} 4200 -170 0 1 {name=lv33 lab=vcm_z2}
C {devices/lab_pin.sym} 4180 -200 0 0 {name=lv34 lab=vss}
T {segment} 4230 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4200 0 0 0 {name=RZ3 W=0.35 L=530 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4200 -30 0 1 {name=lv35 lab=vcm_z2}
C {devices/lab_pin.sym} 4200 30 0 1 {name=lv36 lab=vcm_z3}
C {devices/lab_pin.sym} 4180 0 0 0 {name=lv37 lab=vss}
T {segment} 4230 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4200 200 0 0 {name=RZ4 W=0.35 L=530 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4200 170 0 1 {name=lv38 lab=vcm_z3}
C {devices/lab_pin.sym} 4200 230 0 1 {name=lv39 lab=vcm_z4}
C {devices/lab_pin.sym} 4180 200 0 0 {name=lv40 lab=vss}
T {segment} 4230 205 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4200 400 0 0 {name=RZ5 W=0.35 L=530 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4200 370 0 1 {name=lv41 lab=vcm_z4}
C {devices/lab_pin.sym} 4200 430 0 1 {name=lv42 lab=vcm_z5}
C {devices/lab_pin.sym} 4180 400 0 0 {name=lv43 lab=vss}
T {segment} 4230 405 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4200 600 0 0 {name=RZ6 W=0.35 L=530 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4200 570 0 1 {name=lv44 lab=vcm_z5}
C {devices/lab_pin.sym} 4200 630 0 1 {name=lv45 lab=vcm_c}
C {devices/lab_pin.sym} 4180 600 0 0 {name=lv46 lab=vss}
T {segment} 4230 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4800 0 0 0 {name=MCZ L=20 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4820 -30 0 1 {name=lv47 lab=vss}
C {devices/lab_pin.sym} 4780 0 0 0 {name=lv48 lab=vcm_c}
C {devices/lab_pin.sym} 4820 30 0 1 {name=lv49 lab=vss}
C {devices/lab_pin.sym} 4820 0 0 1 {name=lv50 lab=vss}
T {gate capacitor, about 0.5 pF: with RZ a zero near 0.1 MHz, which damps the loop from 4.7 pF to 22 pF at vcm} 4860 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 -600 0 0 {name=MVS L=5 W=0.42 nf=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3620 -630 0 1 {name=lx1 lab=vdd}
C {devices/lab_pin.sym} 3580 -600 0 0 {name=lx2 lab=vgg}
C {devices/lab_pin.sym} 3620 -570 0 1 {name=lx3 lab=vcm}
C {devices/lab_pin.sym} 3620 -600 0 1 {name=lx4 lab=vss}
T {start-up: a few nA at vcm, but charges the sensor capacitance while vcm is far below its level} 3660 -565 0 0 0.2 0.2 {}
