v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Fine bank} 0 -160 0 0 0.4 0.4 {}
C {iopin.sym} 0 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -70 0 0 {name=p2 lab=VSS}
C {iopin.sym} 0 -40 0 0 {name=p3 lab=OUTP}
C {iopin.sym} 0 -10 0 0 {name=p4 lab=OUTN}
C {iopin.sym} 0 20 0 0 {name=p5 lab=LINE[7:0]}
C {iopin.sym} 0 50 0 0 {name=p6 lab=DITHER}
T {Every unit has its own gate node and bias resistor, so each bit's mean step is that of one unit however the array is wired. A line at 0 V inverts the channel under the gate (more capacitance, lower frequency), a line at VDD only depletes it.} 0 80 0 0 0.2 0.2 {}
T {series MIM 1 x 1 um, the smallest, sets the step near 26 kHz} 200 -130 0 0 0.2 0.2 {}
T {shunt MIM 5 x 5 um, 53 fF, keeps both gate states far above the series MIM} 200 -110 0 0 0.2 0.2 {}
T {gate 4 x 2 um, 8 um2, 63 fF inverted against 13 fF depleted} 200 -90 0 0 0.2 0.2 {}
T {bias 40 kohm, 5 ns with the 120 fF gate node} 200 -70 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 200 120 0 0 {name=CSP0 W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 90 0 1 {name=l1 lab=OUTP}
C {lab_pin.sym} 200 150 0 1 {name=l2 lab=GATEP0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 120 0 0 {name=CHP0 W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 350 90 0 1 {name=l3 lab=GATEP0}
C {lab_pin.sym} 350 150 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 120 0 0 {name=MGP0 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 90 0 1 {name=l5 lab=LINE[0]}
C {lab_pin.sym} 480 120 0 0 {name=l6 lab=GATEP0}
C {lab_pin.sym} 520 150 0 1 {name=l7 lab=LINE[0]}
C {lab_pin.sym} 520 120 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 120 0 0 {name=RBP0 W=0.35 L=38 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 700 90 0 1 {name=l9 lab=GATEP0}
C {lab_pin.sym} 700 150 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 680 120 0 0 {name=l11 lab=VSS}

C {sky130_fd_pr/cap_mim_m3_1.sym} 200 270 0 0 {name=CSN0 W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 240 0 1 {name=l12 lab=OUTN}
C {lab_pin.sym} 200 300 0 1 {name=l13 lab=GATEN0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 270 0 0 {name=CHN0 W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 350 240 0 1 {name=l14 lab=GATEN0}
C {lab_pin.sym} 350 300 0 1 {name=l15 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 270 0 0 {name=MGN0 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 240 0 1 {name=l16 lab=LINE[0]}
C {lab_pin.sym} 480 270 0 0 {name=l17 lab=GATEN0}
C {lab_pin.sym} 520 300 0 1 {name=l18 lab=LINE[0]}
C {lab_pin.sym} 520 270 0 1 {name=l19 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 270 0 0 {name=RBN0 W=0.35 L=38 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 700 240 0 1 {name=l20 lab=GATEN0}
C {lab_pin.sym} 700 300 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 680 270 0 0 {name=l22 lab=VSS}

C {sky130_fd_pr/cap_mim_m3_1.sym} 200 420 0 0 {name=CSP1[1:0] W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 390 0 1 {name=l23 lab=OUTP}
C {lab_pin.sym} 200 450 0 1 {name=l24 lab=GATEP1[1:0]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 420 0 0 {name=CHP1[1:0] W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 350 390 0 1 {name=l25 lab=GATEP1[1:0]}
C {lab_pin.sym} 350 450 0 1 {name=l26 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 420 0 0 {name=MGP1[1:0] W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 390 0 1 {name=l27 lab=LINE[1]}
C {lab_pin.sym} 480 420 0 0 {name=l28 lab=GATEP1[1:0]}
C {lab_pin.sym} 520 450 0 1 {name=l29 lab=LINE[1]}
C {lab_pin.sym} 520 420 0 1 {name=l30 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 420 0 0 {name=RBP1[1:0] W=0.35 L=38 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 700 390 0 1 {name=l31 lab=GATEP1[1:0]}
C {lab_pin.sym} 700 450 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 680 420 0 0 {name=l33 lab=VSS}

C {sky130_fd_pr/cap_mim_m3_1.sym} 200 570 0 0 {name=CSN1[1:0] W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 540 0 1 {name=l34 lab=OUTN}
C {lab_pin.sym} 200 600 0 1 {name=l35 lab=GATEN1[1:0]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 570 0 0 {name=CHN1[1:0] W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 350 540 0 1 {name=l36 lab=GATEN1[1:0]}
C {lab_pin.sym} 350 600 0 1 {name=l37 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 570 0 0 {name=MGN1[1:0] W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 540 0 1 {name=l38 lab=LINE[1]}
C {lab_pin.sym} 480 570 0 0 {name=l39 lab=GATEN1[1:0]}
C {lab_pin.sym} 520 600 0 1 {name=l40 lab=LINE[1]}
C {lab_pin.sym} 520 570 0 1 {name=l41 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 570 0 0 {name=RBN1[1:0] W=0.35 L=38 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 700 540 0 1 {name=l42 lab=GATEN1[1:0]}
C {lab_pin.sym} 700 600 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 680 570 0 0 {name=l44 lab=VSS}

C {sky130_fd_pr/cap_mim_m3_1.sym} 200 720 0 0 {name=CSP2[3:0] W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 690 0 1 {name=l45 lab=OUTP}
C {lab_pin.sym} 200 750 0 1 {name=l46 lab=GATEP2[3:0]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 720 0 0 {name=CHP2[3:0] W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 350 690 0 1 {name=l47 lab=GATEP2[3:0]}
C {lab_pin.sym} 350 750 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 720 0 0 {name=MGP2[3:0] W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 690 0 1 {name=l49 lab=LINE[2]}
C {lab_pin.sym} 480 720 0 0 {name=l50 lab=GATEP2[3:0]}
C {lab_pin.sym} 520 750 0 1 {name=l51 lab=LINE[2]}
C {lab_pin.sym} 520 720 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 720 0 0 {name=RBP2[3:0] W=0.35 L=38 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 700 690 0 1 {name=l53 lab=GATEP2[3:0]}
C {lab_pin.sym} 700 750 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 680 720 0 0 {name=l55 lab=VSS}

C {sky130_fd_pr/cap_mim_m3_1.sym} 200 870 0 0 {name=CSN2[3:0] W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 840 0 1 {name=l56 lab=OUTN}
C {lab_pin.sym} 200 900 0 1 {name=l57 lab=GATEN2[3:0]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 870 0 0 {name=CHN2[3:0] W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 350 840 0 1 {name=l58 lab=GATEN2[3:0]}
C {lab_pin.sym} 350 900 0 1 {name=l59 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 870 0 0 {name=MGN2[3:0] W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 840 0 1 {name=l60 lab=LINE[2]}
C {lab_pin.sym} 480 870 0 0 {name=l61 lab=GATEN2[3:0]}
C {lab_pin.sym} 520 900 0 1 {name=l62 lab=LINE[2]}
C {lab_pin.sym} 520 870 0 1 {name=l63 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 870 0 0 {name=RBN2[3:0] W=0.35 L=38 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 700 840 0 1 {name=l64 lab=GATEN2[3:0]}
C {lab_pin.sym} 700 900 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 680 870 0 0 {name=l66 lab=VSS}

C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1020 0 0 {name=CSP3[7:0] W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 990 0 1 {name=l67 lab=OUTP}
C {lab_pin.sym} 200 1050 0 1 {name=l68 lab=GATEP3[7:0]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 1020 0 0 {name=CHP3[7:0] W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 350 990 0 1 {name=l69 lab=GATEP3[7:0]}
C {lab_pin.sym} 350 1050 0 1 {name=l70 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 1020 0 0 {name=MGP3[7:0] W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 990 0 1 {name=l71 lab=LINE[3]}
C {lab_pin.sym} 480 1020 0 0 {name=l72 lab=GATEP3[7:0]}
C {lab_pin.sym} 520 1050 0 1 {name=l73 lab=LINE[3]}
C {lab_pin.sym} 520 1020 0 1 {name=l74 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 1020 0 0 {name=RBP3[7:0] W=0.35 L=38 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 700 990 0 1 {name=l75 lab=GATEP3[7:0]}
C {lab_pin.sym} 700 1050 0 1 {name=l76 lab=VDD}
C {lab_pin.sym} 680 1020 0 0 {name=l77 lab=VSS}

C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1170 0 0 {name=CSN3[7:0] W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 1140 0 1 {name=l78 lab=OUTN}
C {lab_pin.sym} 200 1200 0 1 {name=l79 lab=GATEN3[7:0]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 1170 0 0 {name=CHN3[7:0] W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 350 1140 0 1 {name=l80 lab=GATEN3[7:0]}
C {lab_pin.sym} 350 1200 0 1 {name=l81 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 1170 0 0 {name=MGN3[7:0] W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1140 0 1 {name=l82 lab=LINE[3]}
C {lab_pin.sym} 480 1170 0 0 {name=l83 lab=GATEN3[7:0]}
C {lab_pin.sym} 520 1200 0 1 {name=l84 lab=LINE[3]}
C {lab_pin.sym} 520 1170 0 1 {name=l85 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 1170 0 0 {name=RBN3[7:0] W=0.35 L=38 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 700 1140 0 1 {name=l86 lab=GATEN3[7:0]}
C {lab_pin.sym} 700 1200 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 680 1170 0 0 {name=l88 lab=VSS}

C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1320 0 0 {name=CSP4[15:0] W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 1290 0 1 {name=l89 lab=OUTP}
C {lab_pin.sym} 200 1350 0 1 {name=l90 lab=GATEP4[15:0]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 1320 0 0 {name=CHP4[15:0] W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 350 1290 0 1 {name=l91 lab=GATEP4[15:0]}
C {lab_pin.sym} 350 1350 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 1320 0 0 {name=MGP4[15:0] W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1290 0 1 {name=l93 lab=LINE[4]}
C {lab_pin.sym} 480 1320 0 0 {name=l94 lab=GATEP4[15:0]}
C {lab_pin.sym} 520 1350 0 1 {name=l95 lab=LINE[4]}
C {lab_pin.sym} 520 1320 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 1320 0 0 {name=RBP4[15:0] W=0.35 L=38 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 700 1290 0 1 {name=l97 lab=GATEP4[15:0]}
C {lab_pin.sym} 700 1350 0 1 {name=l98 lab=VDD}
C {lab_pin.sym} 680 1320 0 0 {name=l99 lab=VSS}

C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1470 0 0 {name=CSN4[15:0] W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 1440 0 1 {name=l100 lab=OUTN}
C {lab_pin.sym} 200 1500 0 1 {name=l101 lab=GATEN4[15:0]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 1470 0 0 {name=CHN4[15:0] W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 350 1440 0 1 {name=l102 lab=GATEN4[15:0]}
C {lab_pin.sym} 350 1500 0 1 {name=l103 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 1470 0 0 {name=MGN4[15:0] W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1440 0 1 {name=l104 lab=LINE[4]}
C {lab_pin.sym} 480 1470 0 0 {name=l105 lab=GATEN4[15:0]}
C {lab_pin.sym} 520 1500 0 1 {name=l106 lab=LINE[4]}
C {lab_pin.sym} 520 1470 0 1 {name=l107 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 1470 0 0 {name=RBN4[15:0] W=0.35 L=38 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 700 1440 0 1 {name=l108 lab=GATEN4[15:0]}
C {lab_pin.sym} 700 1500 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 680 1470 0 0 {name=l110 lab=VSS}

C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1620 0 0 {name=CSP5[31:0] W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 1590 0 1 {name=l111 lab=OUTP}
C {lab_pin.sym} 200 1650 0 1 {name=l112 lab=GATEP5[31:0]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 1620 0 0 {name=CHP5[31:0] W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 350 1590 0 1 {name=l113 lab=GATEP5[31:0]}
C {lab_pin.sym} 350 1650 0 1 {name=l114 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 1620 0 0 {name=MGP5[31:0] W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1590 0 1 {name=l115 lab=LINE[5]}
C {lab_pin.sym} 480 1620 0 0 {name=l116 lab=GATEP5[31:0]}
C {lab_pin.sym} 520 1650 0 1 {name=l117 lab=LINE[5]}
C {lab_pin.sym} 520 1620 0 1 {name=l118 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 1620 0 0 {name=RBP5[31:0] W=0.35 L=38 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 700 1590 0 1 {name=l119 lab=GATEP5[31:0]}
C {lab_pin.sym} 700 1650 0 1 {name=l120 lab=VDD}
C {lab_pin.sym} 680 1620 0 0 {name=l121 lab=VSS}

C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1770 0 0 {name=CSN5[31:0] W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 1740 0 1 {name=l122 lab=OUTN}
C {lab_pin.sym} 200 1800 0 1 {name=l123 lab=GATEN5[31:0]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 1770 0 0 {name=CHN5[31:0] W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 350 1740 0 1 {name=l124 lab=GATEN5[31:0]}
C {lab_pin.sym} 350 1800 0 1 {name=l125 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 1770 0 0 {name=MGN5[31:0] W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1740 0 1 {name=l126 lab=LINE[5]}
C {lab_pin.sym} 480 1770 0 0 {name=l127 lab=GATEN5[31:0]}
C {lab_pin.sym} 520 1800 0 1 {name=l128 lab=LINE[5]}
C {lab_pin.sym} 520 1770 0 1 {name=l129 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 1770 0 0 {name=RBN5[31:0] W=0.35 L=38 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 700 1740 0 1 {name=l130 lab=GATEN5[31:0]}
C {lab_pin.sym} 700 1800 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 680 1770 0 0 {name=l132 lab=VSS}

C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1920 0 0 {name=CSP6[63:0] W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 1890 0 1 {name=l133 lab=OUTP}
C {lab_pin.sym} 200 1950 0 1 {name=l134 lab=GATEP6[63:0]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 1920 0 0 {name=CHP6[63:0] W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 350 1890 0 1 {name=l135 lab=GATEP6[63:0]}
C {lab_pin.sym} 350 1950 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 1920 0 0 {name=MGP6[63:0] W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1890 0 1 {name=l137 lab=LINE[6]}
C {lab_pin.sym} 480 1920 0 0 {name=l138 lab=GATEP6[63:0]}
C {lab_pin.sym} 520 1950 0 1 {name=l139 lab=LINE[6]}
C {lab_pin.sym} 520 1920 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 1920 0 0 {name=RBP6[63:0] W=0.35 L=38 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 700 1890 0 1 {name=l141 lab=GATEP6[63:0]}
C {lab_pin.sym} 700 1950 0 1 {name=l142 lab=VDD}
C {lab_pin.sym} 680 1920 0 0 {name=l143 lab=VSS}

C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2070 0 0 {name=CSN6[63:0] W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 2040 0 1 {name=l144 lab=OUTN}
C {lab_pin.sym} 200 2100 0 1 {name=l145 lab=GATEN6[63:0]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 2070 0 0 {name=CHN6[63:0] W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 350 2040 0 1 {name=l146 lab=GATEN6[63:0]}
C {lab_pin.sym} 350 2100 0 1 {name=l147 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 2070 0 0 {name=MGN6[63:0] W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2040 0 1 {name=l148 lab=LINE[6]}
C {lab_pin.sym} 480 2070 0 0 {name=l149 lab=GATEN6[63:0]}
C {lab_pin.sym} 520 2100 0 1 {name=l150 lab=LINE[6]}
C {lab_pin.sym} 520 2070 0 1 {name=l151 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 2070 0 0 {name=RBN6[63:0] W=0.35 L=38 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 700 2040 0 1 {name=l152 lab=GATEN6[63:0]}
C {lab_pin.sym} 700 2100 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 680 2070 0 0 {name=l154 lab=VSS}

C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2220 0 0 {name=CSP7[127:0] W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 2190 0 1 {name=l155 lab=OUTP}
C {lab_pin.sym} 200 2250 0 1 {name=l156 lab=GATEP7[127:0]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 2220 0 0 {name=CHP7[127:0] W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 350 2190 0 1 {name=l157 lab=GATEP7[127:0]}
C {lab_pin.sym} 350 2250 0 1 {name=l158 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 2220 0 0 {name=MGP7[127:0] W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2190 0 1 {name=l159 lab=LINE[7]}
C {lab_pin.sym} 480 2220 0 0 {name=l160 lab=GATEP7[127:0]}
C {lab_pin.sym} 520 2250 0 1 {name=l161 lab=LINE[7]}
C {lab_pin.sym} 520 2220 0 1 {name=l162 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 2220 0 0 {name=RBP7[127:0] W=0.35 L=38 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 700 2190 0 1 {name=l163 lab=GATEP7[127:0]}
C {lab_pin.sym} 700 2250 0 1 {name=l164 lab=VDD}
C {lab_pin.sym} 680 2220 0 0 {name=l165 lab=VSS}

C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2370 0 0 {name=CSN7[127:0] W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 2340 0 1 {name=l166 lab=OUTN}
C {lab_pin.sym} 200 2400 0 1 {name=l167 lab=GATEN7[127:0]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 2370 0 0 {name=CHN7[127:0] W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 350 2340 0 1 {name=l168 lab=GATEN7[127:0]}
C {lab_pin.sym} 350 2400 0 1 {name=l169 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 2370 0 0 {name=MGN7[127:0] W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2340 0 1 {name=l170 lab=LINE[7]}
C {lab_pin.sym} 480 2370 0 0 {name=l171 lab=GATEN7[127:0]}
C {lab_pin.sym} 520 2400 0 1 {name=l172 lab=LINE[7]}
C {lab_pin.sym} 520 2370 0 1 {name=l173 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 2370 0 0 {name=RBN7[127:0] W=0.35 L=38 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 700 2340 0 1 {name=l174 lab=GATEN7[127:0]}
C {lab_pin.sym} 700 2400 0 1 {name=l175 lab=VDD}
C {lab_pin.sym} 680 2370 0 0 {name=l176 lab=VSS}

T {dither unit, one a side, on its own line, as the others but for a bias of 10 kohm (1.2 ns), so that its gate node settles within a DIV16 period} 200 2480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2520 0 0 {name=CSP_DITHER W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 2490 0 1 {name=l177 lab=OUTP}
C {lab_pin.sym} 200 2550 0 1 {name=l178 lab=GATEP_DITHER}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 2520 0 0 {name=CHP_DITHER W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 350 2490 0 1 {name=l179 lab=GATEP_DITHER}
C {lab_pin.sym} 350 2550 0 1 {name=l180 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 2520 0 0 {name=MGP_DITHER W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2490 0 1 {name=l181 lab=DITHER}
C {lab_pin.sym} 480 2520 0 0 {name=l182 lab=GATEP_DITHER}
C {lab_pin.sym} 520 2550 0 1 {name=l183 lab=DITHER}
C {lab_pin.sym} 520 2520 0 1 {name=l184 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 2520 0 0 {name=RBP_DITHER W=0.35 L=9.51 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 700 2490 0 1 {name=l185 lab=GATEP_DITHER}
C {lab_pin.sym} 700 2550 0 1 {name=l186 lab=VDD}
C {lab_pin.sym} 680 2520 0 0 {name=l187 lab=VSS}

C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2670 0 0 {name=CSN_DITHER W=1 L=1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 2640 0 1 {name=l188 lab=OUTN}
C {lab_pin.sym} 200 2700 0 1 {name=l189 lab=GATEN_DITHER}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 2670 0 0 {name=CHN_DITHER W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 350 2640 0 1 {name=l190 lab=GATEN_DITHER}
C {lab_pin.sym} 350 2700 0 1 {name=l191 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 2670 0 0 {name=MGN_DITHER W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2640 0 1 {name=l192 lab=DITHER}
C {lab_pin.sym} 480 2670 0 0 {name=l193 lab=GATEN_DITHER}
C {lab_pin.sym} 520 2700 0 1 {name=l194 lab=DITHER}
C {lab_pin.sym} 520 2670 0 1 {name=l195 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 2670 0 0 {name=RBN_DITHER W=0.35 L=9.51 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 700 2640 0 1 {name=l196 lab=GATEN_DITHER}
C {lab_pin.sym} 700 2700 0 1 {name=l197 lab=VDD}
C {lab_pin.sym} 680 2670 0 0 {name=l198 lab=VSS}
