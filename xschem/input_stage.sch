v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------------
* input_stage.sch   input select gates and 400 kOhm input resistor
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -500 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -500 -560 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -500 -520 0 0 {name=p3 lab=vin}
C {devices/ipin.sym} -500 -480 0 0 {name=p4 lab=test}
C {devices/opin.sym} -500 -440 0 0 {name=p5 lab=x}
T {test inverter} -300 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -620 0 0 {name=MPI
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -280 -650 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -320 -620 0 0 {name=l7 sig_type=std_logic lab=test}
C {devices/lab_pin.sym} -280 -590 0 1 {name=l8 sig_type=std_logic lab=test_b}
C {devices/lab_pin.sym} -280 -620 0 1 {name=l9 sig_type=std_logic lab=vdd}
T {W=0.42 L=0.5, same as the NMOS, edges are not critical} -150 -630 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -520 0 0 {name=MNI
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -280 -550 0 1 {name=l10 sig_type=std_logic lab=test_b}
C {devices/lab_pin.sym} -320 -520 0 0 {name=l11 sig_type=std_logic lab=test}
C {devices/lab_pin.sym} -280 -490 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -280 -520 0 1 {name=l13 sig_type=std_logic lab=vss}
T {W=0.42 L=0.5, drives gates only, long for low leakage} -150 -530 0 0 0.25 0.25 {}
T {input gate, on while test is low} -300 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 -340 0 0 {name=MNG1
L=0.15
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
C {devices/lab_pin.sym} -280 -370 0 1 {name=l14 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} -320 -340 0 0 {name=l15 sig_type=std_logic lab=test_b}
C {devices/lab_pin.sym} -280 -310 0 1 {name=l16 sig_type=std_logic lab=inner}
C {devices/lab_pin.sym} -280 -340 0 1 {name=l17 sig_type=std_logic lab=vss}
T {lvt, NMOS W=8 L=0.15 holds the change of on-resistance under 0.3% of R for vin 0.2 V to 0.7 V} -150 -350 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -240 0 0 {name=MPG1
L=0.35
W=4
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
C {devices/lab_pin.sym} -280 -270 0 1 {name=l18 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} -320 -240 0 0 {name=l19 sig_type=std_logic lab=test}
C {devices/lab_pin.sym} -280 -210 0 1 {name=l20 sig_type=std_logic lab=inner}
C {devices/lab_pin.sym} -280 -240 0 1 {name=l21 sig_type=std_logic lab=vdd}
T {tap gate, on while test is high} -300 -140 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 -60 0 0 {name=MNG2
L=0.15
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
C {devices/lab_pin.sym} -280 -90 0 1 {name=l22 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} -320 -60 0 0 {name=l23 sig_type=std_logic lab=test}
C {devices/lab_pin.sym} -280 -30 0 1 {name=l24 sig_type=std_logic lab=inner}
C {devices/lab_pin.sym} -280 -60 0 1 {name=l25 sig_type=std_logic lab=vss}
T {same as the input gate, on at mid-rail at 1.62 V} -150 -70 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 40 0 0 {name=MPG2
L=0.35
W=4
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
C {devices/lab_pin.sym} -280 10 0 1 {name=l26 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} -320 40 0 0 {name=l27 sig_type=std_logic lab=test_b}
C {devices/lab_pin.sym} -280 70 0 1 {name=l28 sig_type=std_logic lab=inner}
C {devices/lab_pin.sym} -280 40 0 1 {name=l29 sig_type=std_logic lab=vdd}
T {input resistor} 700 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 700 -620 0 0 {name=RIN1
W=1
L=152.7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 -650 0 1 {name=l30 sig_type=std_logic lab=inner}
C {devices/lab_pin.sym} 700 -590 0 1 {name=l31 sig_type=std_logic lab=rin1}
C {devices/lab_pin.sym} 680 -620 0 0 {name=l32 sig_type=std_logic lab=vss}
T {8 segments W=1 L=152.7, 400 kOhm at 27 C, W=1 for corner spread 330 kOhm to 475 kOhm} 850 -630 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 700 -490 0 0 {name=RIN2
W=1
L=152.7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 -520 0 1 {name=l33 sig_type=std_logic lab=rin1}
C {devices/lab_pin.sym} 700 -460 0 1 {name=l34 sig_type=std_logic lab=rin2}
C {devices/lab_pin.sym} 680 -490 0 0 {name=l35 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 -360 0 0 {name=RIN3
W=1
L=152.7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 -390 0 1 {name=l36 sig_type=std_logic lab=rin2}
C {devices/lab_pin.sym} 700 -330 0 1 {name=l37 sig_type=std_logic lab=rin3}
C {devices/lab_pin.sym} 680 -360 0 0 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 -230 0 0 {name=RIN4
W=1
L=152.7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 -260 0 1 {name=l39 sig_type=std_logic lab=rin3}
C {devices/lab_pin.sym} 700 -200 0 1 {name=l40 sig_type=std_logic lab=rin4}
C {devices/lab_pin.sym} 680 -230 0 0 {name=l41 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 -100 0 0 {name=RIN5
W=1
L=152.7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 -130 0 1 {name=l42 sig_type=std_logic lab=rin4}
C {devices/lab_pin.sym} 700 -70 0 1 {name=l43 sig_type=std_logic lab=rin5}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 30 0 0 {name=RIN6
W=1
L=152.7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 0 0 1 {name=l45 sig_type=std_logic lab=rin5}
C {devices/lab_pin.sym} 700 60 0 1 {name=l46 sig_type=std_logic lab=rin6}
C {devices/lab_pin.sym} 680 30 0 0 {name=l47 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 160 0 0 {name=RIN7
W=1
L=152.7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 130 0 1 {name=l48 sig_type=std_logic lab=rin6}
C {devices/lab_pin.sym} 700 190 0 1 {name=l49 sig_type=std_logic lab=rin7}
C {devices/lab_pin.sym} 680 160 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 290 0 0 {name=RIN8
W=1
L=152.7
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 260 0 1 {name=l51 sig_type=std_logic lab=rin7}
C {devices/lab_pin.sym} 700 320 0 1 {name=l52 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 680 290 0 0 {name=l53 sig_type=std_logic lab=vss}
T {mid-rail tap, powered only in test} 1700 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -620 0 0 {name=MPT
L=1
W=0.42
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
C {devices/lab_pin.sym} 1720 -650 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 -620 0 0 {name=l55 sig_type=std_logic lab=test_b}
C {devices/lab_pin.sym} 1720 -590 0 1 {name=l56 sig_type=std_logic lab=tap_top}
C {devices/lab_pin.sym} 1720 -620 0 1 {name=l57 sig_type=std_logic lab=vdd}
T {W=0.42 L=1, a switch at each end, long to cut leakage while idle} 1850 -630 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1720 -500 0 0 {name=RT1
W=0.35
L=570
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1720 -530 0 1 {name=l58 sig_type=std_logic lab=tap_top}
C {devices/lab_pin.sym} 1720 -470 0 1 {name=l59 sig_type=std_logic lab=up1}
C {devices/lab_pin.sym} 1700 -500 0 0 {name=l60 sig_type=std_logic lab=vss}
T {4 segments W=0.35 L=570 a leg, 2.3 MOhm, narrowest for area} 1870 -510 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1720 -370 0 0 {name=RT2
W=0.35
L=570
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1720 -400 0 1 {name=l61 sig_type=std_logic lab=up1}
C {devices/lab_pin.sym} 1720 -340 0 1 {name=l62 sig_type=std_logic lab=up2}
C {devices/lab_pin.sym} 1700 -370 0 0 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1720 -240 0 0 {name=RT3
W=0.35
L=570
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1720 -270 0 1 {name=l64 sig_type=std_logic lab=up2}
C {devices/lab_pin.sym} 1720 -210 0 1 {name=l65 sig_type=std_logic lab=up3}
C {devices/lab_pin.sym} 1700 -240 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1720 -110 0 0 {name=RT4
W=0.35
L=570
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1720 -140 0 1 {name=l67 sig_type=std_logic lab=up3}
C {devices/lab_pin.sym} 1720 -80 0 1 {name=l68 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 1700 -110 0 0 {name=l69 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1720 20 0 0 {name=RT5
W=0.35
L=570
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1720 -10 0 1 {name=l70 sig_type=std_logic lab=tap}
C {devices/lab_pin.sym} 1720 50 0 1 {name=l71 sig_type=std_logic lab=dn1}
C {devices/lab_pin.sym} 1700 20 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1720 150 0 0 {name=RT6
W=0.35
L=570
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1720 120 0 1 {name=l73 sig_type=std_logic lab=dn1}
C {devices/lab_pin.sym} 1720 180 0 1 {name=l74 sig_type=std_logic lab=dn2}
C {devices/lab_pin.sym} 1700 150 0 0 {name=l75 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1720 280 0 0 {name=RT7
W=0.35
L=570
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1720 250 0 1 {name=l76 sig_type=std_logic lab=dn2}
C {devices/lab_pin.sym} 1720 310 0 1 {name=l77 sig_type=std_logic lab=dn3}
C {devices/lab_pin.sym} 1700 280 0 0 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1720 410 0 0 {name=RT8
W=0.35
L=570
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1720 380 0 1 {name=l79 sig_type=std_logic lab=dn3}
C {devices/lab_pin.sym} 1720 440 0 1 {name=l80 sig_type=std_logic lab=tap_bottom}
C {devices/lab_pin.sym} 1700 410 0 0 {name=l81 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 600 0 0 {name=MNT
L=1
W=0.42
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
C {devices/lab_pin.sym} 1720 570 0 1 {name=l82 sig_type=std_logic lab=tap_bottom}
C {devices/lab_pin.sym} 1680 600 0 0 {name=l83 sig_type=std_logic lab=test}
C {devices/lab_pin.sym} 1720 630 0 1 {name=l84 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 600 0 1 {name=l85 sig_type=std_logic lab=vss}
T {W=0.42 L=1, as the top switch} 1850 590 0 0 0.25 0.25 {}
