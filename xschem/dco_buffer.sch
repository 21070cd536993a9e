v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -120 0 0 {name=p3 lab=OUTP}
C {ipin.sym} -600 -80 0 0 {name=p4 lab=OUTN}
C {opin.sym} -600 -40 0 0 {name=p5 lab=CLK}
C {opin.sym} -600 0 0 0 {name=p6 lab=FB_OUT}
C {ipin.sym} -600 40 0 0 {name=p7 lab=FB_IN}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 100 0 0 {name=CP W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -200 70 0 1 {name=l1 lab=OUTP}
C {lab_pin.sym} -200 130 0 1 {name=l2 lab=gp}
T {53 fF, five times the gate node: passes about 84 % of the swing} -100 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -200 400 0 0 {name=RP W=0.35 L=200 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} -200 370 0 1 {name=l3 lab=FB_IN}
C {lab_pin.sym} -200 430 0 1 {name=l4 lab=gp}
C {lab_pin.sym} -220 400 0 0 {name=l5 lab=VSS}
T {186 kohm: loop pole near 13 MHz, phase margin above 65 deg} -100 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MPP1 W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 0 0 0 {name=l6 lab=gp}
C {lab_pin.sym} 720 0 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 720 -30 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} 720 30 0 1 {name=l9 lab=FB_OUT}
T {4 um, twice n: trip near mid-supply, about 9 fF at the tank} 800 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=MNP1 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 200 0 0 {name=l10 lab=gp}
C {lab_pin.sym} 720 200 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 720 170 0 1 {name=l12 lab=FB_OUT}
C {lab_pin.sym} 720 230 0 1 {name=l13 lab=VSS}
T {2 um: CLK reaches the rail at 2.9 GHz and cold from 0.48 V of swing a side, 3 fF clock wire included} 800 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MPP2 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l14 lab=FB_OUT}
C {lab_pin.sym} 1620 0 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 1620 -30 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 1620 30 0 1 {name=l17 lab=CLK}
T {2 um against 2.5 um n: trip 50 mV below the first inverter's rest level at tt and 24 mV at cold, so CLK rests low without a tank swing} 1700 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MNP2 W=2.5 L=0.15 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 200 0 0 {name=l18 lab=FB_OUT}
C {lab_pin.sym} 1620 200 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1620 170 0 1 {name=l20 lab=CLK}
C {lab_pin.sym} 1620 230 0 1 {name=l21 lab=VSS}
T {2.5 um: holds CLK low at rest, because a mid-rail clock lets the TSPC stages run free near 140 MHz} 1700 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 800 0 0 {name=CN W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -200 770 0 1 {name=l22 lab=OUTN}
C {lab_pin.sym} -200 830 0 1 {name=l23 lab=gn}
T {53 fF, five times the gate node: passes about 84 % of the swing} -100 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -200 1100 0 0 {name=RN W=0.35 L=200 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} -200 1070 0 1 {name=l24 lab=yn}
C {lab_pin.sym} -200 1130 0 1 {name=l25 lab=gn}
C {lab_pin.sym} -220 1100 0 0 {name=l26 lab=VSS}
T {186 kohm: loop pole near 13 MHz, phase margin above 65 deg} -100 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 700 0 0 {name=MPN1 W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 700 0 0 {name=l27 lab=gn}
C {lab_pin.sym} 720 700 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 720 670 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 720 730 0 1 {name=l30 lab=yn}
T {4 um, twice n: trip near mid-supply, about 9 fF at the tank} 800 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 900 0 0 {name=MNN1 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 900 0 0 {name=l31 lab=gn}
C {lab_pin.sym} 720 900 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 720 870 0 1 {name=l33 lab=yn}
C {lab_pin.sym} 720 930 0 1 {name=l34 lab=VSS}
T {2 um: CLK reaches the rail at 2.9 GHz and cold from 0.48 V of swing a side, 3 fF clock wire included} 800 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 700 0 0 {name=MPN2 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 700 0 0 {name=l35 lab=yn}
C {lab_pin.sym} 1620 700 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 1620 670 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1620 730 0 1 {name=l38 lab=dummy}
T {2 um against 2.5 um n: trip 50 mV below the first inverter's rest level at tt and 24 mV at cold, so CLK rests low without a tank swing} 1700 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=MNN2 W=2.5 L=0.15 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 900 0 0 {name=l39 lab=yn}
C {lab_pin.sym} 1620 900 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 1620 870 0 1 {name=l41 lab=dummy}
C {lab_pin.sym} 1620 930 0 1 {name=l42 lab=VSS}
T {2.5 um: holds CLK low at rest, because a mid-rail clock lets the TSPC stages run free near 140 MHz} 1700 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 700 0 0 {name=MD1 W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 700 0 0 {name=l43 lab=dummy}
C {lab_pin.sym} 2520 700 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} 2520 670 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 2520 730 0 1 {name=l46 lab=VDD}
T {same as MP12 of the divider: matched tank load} 2600 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 900 0 0 {name=MD2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 900 0 0 {name=l47 lab=dummy}
C {lab_pin.sym} 2520 900 0 1 {name=l48 lab=VDD}
C {lab_pin.sym} 2520 870 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 2520 930 0 1 {name=l50 lab=VDD}
T {same as MP13 of the divider: matched tank load} 2600 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1100 0 0 {name=MD3 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 1100 0 0 {name=l51 lab=dummy}
C {lab_pin.sym} 2520 1100 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 2520 1070 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 2520 1130 0 1 {name=l54 lab=VSS}
T {same as MN13 of the divider: matched tank load} 2600 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1300 0 0 {name=MD4 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 1300 0 0 {name=l55 lab=dummy}
C {lab_pin.sym} 2520 1300 0 1 {name=l56 lab=VSS}
C {lab_pin.sym} 2520 1270 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 2520 1330 0 1 {name=l58 lab=VSS}
T {same as MN14 of the divider: matched tank load} 2600 1280 0 0 0.2 0.2 {}
