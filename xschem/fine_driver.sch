v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Fine line driver} 0 -160 0 0 0.4 0.4 {}
C {iopin.sym} 0 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -70 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -40 0 0 {name=p3 lab=FINE[7:0]}
C {ipin.sym} 0 -10 0 0 {name=p5 lab=DITHER_IN}
C {opin.sym} 0 20 0 0 {name=p4 lab=LINE[7:0]}
C {opin.sym} 0 50 0 0 {name=p6 lab=DITHER}
T {Two inverters a bit, so a high FINE bit puts its line at VDD. The output stage scales with the bit's 2 x 2^k unit gates. Bit 7 charges its line in about 2 ns at slow and leaves 6 ns of the 10 ns budget to the units' own gate nodes.} 0 80 0 0 0.2 0.2 {}

T {bit 7, 256 gates, about 8 pF of fast load} 600 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=MFP7 W=15 L=0.15 nf=3 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=FINE[7]}
C {lab_pin.sym} 220 130 0 1 {name=l3 lab=MID7}
C {lab_pin.sym} 220 100 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MFN7 W=6 L=0.15 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l5 lab=MID7}
C {lab_pin.sym} 180 200 0 0 {name=l6 lab=FINE[7]}
C {lab_pin.sym} 220 230 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 220 200 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=MOP7 W=60 L=0.15 nf=10 mult=1 ad=8.7 as=10.44 pd=62.9 ps=75.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 380 100 0 0 {name=l10 lab=MID7}
C {lab_pin.sym} 420 130 0 1 {name=l11 lab=LINE[7]}
C {lab_pin.sym} 420 100 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MON7 W=24 L=0.15 nf=4 mult=1 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l13 lab=LINE[7]}
C {lab_pin.sym} 380 200 0 0 {name=l14 lab=MID7}
C {lab_pin.sym} 420 230 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=l16 lab=VSS}

T {bit 6, half of bit 7, first stage a quarter of the output stage} 600 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 350 0 0 {name=MFP6 W=7.5 L=0.15 nf=1 mult=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 320 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 180 350 0 0 {name=l18 lab=FINE[6]}
C {lab_pin.sym} 220 380 0 1 {name=l19 lab=MID6}
C {lab_pin.sym} 220 350 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 450 0 0 {name=MFN6 W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 420 0 1 {name=l21 lab=MID6}
C {lab_pin.sym} 180 450 0 0 {name=l22 lab=FINE[6]}
C {lab_pin.sym} 220 480 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 220 450 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 350 0 0 {name=MOP6 W=30 L=0.15 nf=5 mult=1 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 320 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 380 350 0 0 {name=l26 lab=MID6}
C {lab_pin.sym} 420 380 0 1 {name=l27 lab=LINE[6]}
C {lab_pin.sym} 420 350 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 450 0 0 {name=MON6 W=12 L=0.15 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 420 0 1 {name=l29 lab=LINE[6]}
C {lab_pin.sym} 380 450 0 0 {name=l30 lab=MID6}
C {lab_pin.sym} 420 480 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 420 450 0 1 {name=l32 lab=VSS}

T {bit 5} 600 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MFP5 W=3.75 L=0.15 nf=1 mult=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 180 600 0 0 {name=l34 lab=FINE[5]}
C {lab_pin.sym} 220 630 0 1 {name=l35 lab=MID5}
C {lab_pin.sym} 220 600 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=MFN5 W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 670 0 1 {name=l37 lab=MID5}
C {lab_pin.sym} 180 700 0 0 {name=l38 lab=FINE[5]}
C {lab_pin.sym} 220 730 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 220 700 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MOP5 W=15 L=0.15 nf=3 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 380 600 0 0 {name=l42 lab=MID5}
C {lab_pin.sym} 420 630 0 1 {name=l43 lab=LINE[5]}
C {lab_pin.sym} 420 600 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=MON5 W=6 L=0.15 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 670 0 1 {name=l45 lab=LINE[5]}
C {lab_pin.sym} 380 700 0 0 {name=l46 lab=MID5}
C {lab_pin.sym} 420 730 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 420 700 0 1 {name=l48 lab=VSS}

T {bit 4} 600 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 850 0 0 {name=MFP4 W=1.9 L=0.15 nf=1 mult=1 ad=0.551 as=0.551 pd=4.38 ps=4.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 820 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 180 850 0 0 {name=l50 lab=FINE[4]}
C {lab_pin.sym} 220 880 0 1 {name=l51 lab=MID4}
C {lab_pin.sym} 220 850 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 950 0 0 {name=MFN4 W=0.75 L=0.15 nf=1 mult=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 920 0 1 {name=l53 lab=MID4}
C {lab_pin.sym} 180 950 0 0 {name=l54 lab=FINE[4]}
C {lab_pin.sym} 220 980 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 220 950 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 850 0 0 {name=MOP4 W=7.5 L=0.15 nf=1 mult=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 820 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 380 850 0 0 {name=l58 lab=MID4}
C {lab_pin.sym} 420 880 0 1 {name=l59 lab=LINE[4]}
C {lab_pin.sym} 420 850 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 950 0 0 {name=MON4 W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 920 0 1 {name=l61 lab=LINE[4]}
C {lab_pin.sym} 380 950 0 0 {name=l62 lab=MID4}
C {lab_pin.sym} 420 980 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 420 950 0 1 {name=l64 lab=VSS}

T {bit 3} 600 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1100 0 0 {name=MFP3 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1070 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 180 1100 0 0 {name=l66 lab=FINE[3]}
C {lab_pin.sym} 220 1130 0 1 {name=l67 lab=MID3}
C {lab_pin.sym} 220 1100 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=MFN3 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l69 lab=MID3}
C {lab_pin.sym} 180 1200 0 0 {name=l70 lab=FINE[3]}
C {lab_pin.sym} 220 1230 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 220 1200 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 1100 0 0 {name=MOP3 W=3.75 L=0.15 nf=1 mult=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1070 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 380 1100 0 0 {name=l74 lab=MID3}
C {lab_pin.sym} 420 1130 0 1 {name=l75 lab=LINE[3]}
C {lab_pin.sym} 420 1100 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MON3 W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l77 lab=LINE[3]}
C {lab_pin.sym} 380 1200 0 0 {name=l78 lab=MID3}
C {lab_pin.sym} 420 1230 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 420 1200 0 1 {name=l80 lab=VSS}

T {bit 2} 600 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1350 0 0 {name=MFP2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1320 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 180 1350 0 0 {name=l82 lab=FINE[2]}
C {lab_pin.sym} 220 1380 0 1 {name=l83 lab=MID2}
C {lab_pin.sym} 220 1350 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 1450 0 0 {name=MFN2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1420 0 1 {name=l85 lab=MID2}
C {lab_pin.sym} 180 1450 0 0 {name=l86 lab=FINE[2]}
C {lab_pin.sym} 220 1480 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 220 1450 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 1350 0 0 {name=MOP2 W=1.9 L=0.15 nf=1 mult=1 ad=0.551 as=0.551 pd=4.38 ps=4.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1320 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 380 1350 0 0 {name=l90 lab=MID2}
C {lab_pin.sym} 420 1380 0 1 {name=l91 lab=LINE[2]}
C {lab_pin.sym} 420 1350 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 1450 0 0 {name=MON2 W=0.75 L=0.15 nf=1 mult=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1420 0 1 {name=l93 lab=LINE[2]}
C {lab_pin.sym} 380 1450 0 0 {name=l94 lab=MID2}
C {lab_pin.sym} 420 1480 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 420 1450 0 1 {name=l96 lab=VSS}

T {bits 1 and 0, near minimum} 600 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1600 0 0 {name=MFP1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1570 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 180 1600 0 0 {name=l98 lab=FINE[1]}
C {lab_pin.sym} 220 1630 0 1 {name=l99 lab=MID1}
C {lab_pin.sym} 220 1600 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 1700 0 0 {name=MFN1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1670 0 1 {name=l101 lab=MID1}
C {lab_pin.sym} 180 1700 0 0 {name=l102 lab=FINE[1]}
C {lab_pin.sym} 220 1730 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 220 1700 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 1600 0 0 {name=MOP1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1570 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 380 1600 0 0 {name=l106 lab=MID1}
C {lab_pin.sym} 420 1630 0 1 {name=l107 lab=LINE[1]}
C {lab_pin.sym} 420 1600 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 1700 0 0 {name=MON1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1670 0 1 {name=l109 lab=LINE[1]}
C {lab_pin.sym} 380 1700 0 0 {name=l110 lab=MID1}
C {lab_pin.sym} 420 1730 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 420 1700 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 1850 0 0 {name=MFP0 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1820 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 180 1850 0 0 {name=l114 lab=FINE[0]}
C {lab_pin.sym} 220 1880 0 1 {name=l115 lab=MID0}
C {lab_pin.sym} 220 1850 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 1950 0 0 {name=MFN0 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1920 0 1 {name=l117 lab=MID0}
C {lab_pin.sym} 180 1950 0 0 {name=l118 lab=FINE[0]}
C {lab_pin.sym} 220 1980 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 220 1950 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 1850 0 0 {name=MOP0 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1820 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 380 1850 0 0 {name=l122 lab=MID0}
C {lab_pin.sym} 420 1880 0 1 {name=l123 lab=LINE[0]}
C {lab_pin.sym} 420 1850 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 1950 0 0 {name=MON0 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1920 0 1 {name=l125 lab=LINE[0]}
C {lab_pin.sym} 380 1950 0 0 {name=l126 lab=MID0}
C {lab_pin.sym} 420 1980 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 420 1950 0 1 {name=l128 lab=VSS}

T {DITHER, bit 4's stages, 2 gates and two rows of track, about 0.2 pF, so the line settles well inside the 6.5 ns DIV16 period} 600 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2100 0 0 {name=MFP_DITHER W=1.9 L=0.15 nf=1 mult=1 ad=0.551 as=0.551 pd=4.38 ps=4.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2070 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 180 2100 0 0 {name=l130 lab=DITHER_IN}
C {lab_pin.sym} 220 2130 0 1 {name=l131 lab=MID_DITHER}
C {lab_pin.sym} 220 2100 0 1 {name=l132 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 2200 0 0 {name=MFN_DITHER W=0.75 L=0.15 nf=1 mult=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2170 0 1 {name=l133 lab=MID_DITHER}
C {lab_pin.sym} 180 2200 0 0 {name=l134 lab=DITHER_IN}
C {lab_pin.sym} 220 2230 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 220 2200 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 2100 0 0 {name=MOP_DITHER W=7.5 L=0.15 nf=1 mult=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2070 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 380 2100 0 0 {name=l138 lab=MID_DITHER}
C {lab_pin.sym} 420 2130 0 1 {name=l139 lab=DITHER}
C {lab_pin.sym} 420 2100 0 1 {name=l140 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 2200 0 0 {name=MON_DITHER W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2170 0 1 {name=l141 lab=DITHER}
C {lab_pin.sym} 380 2200 0 0 {name=l142 lab=MID_DITHER}
C {lab_pin.sym} 420 2230 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 420 2200 0 1 {name=l144 lab=VSS}
