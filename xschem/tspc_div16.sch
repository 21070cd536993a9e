v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -120 0 0 {name=p3 lab=CLK}
C {opin.sym} -600 -80 0 0 {name=p4 lab=DIV16}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP11 W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=q1}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=s1}
T {1.5 um: charges node a through the stack in half a cycle} 100 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MP12 W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l5 lab=CLK}
C {lab_pin.sym} 1020 0 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 1020 -30 0 1 {name=l7 lab=s1}
C {lab_pin.sym} 1020 30 0 1 {name=l8 lab=a1}
T {1.5 um, stacked with the input pmos} 1100 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MN11 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l9 lab=q1}
C {lab_pin.sym} 2020 0 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 2020 -30 0 1 {name=l11 lab=a1}
C {lab_pin.sym} 2020 30 0 1 {name=l12 lab=VSS}
T {0.84 um: discharges node a while the clock is high} 2100 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=MP13 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 0 0 0 {name=l13 lab=CLK}
C {lab_pin.sym} 3020 0 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 3020 -30 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 3020 30 0 1 {name=l16 lab=b1}
T {1 um: precharges node b in half a cycle} 3100 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 0 0 0 {name=MN12 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 0 0 0 {name=l17 lab=a1}
C {lab_pin.sym} 4020 0 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 4020 -30 0 1 {name=l19 lab=b1}
C {lab_pin.sym} 4020 30 0 1 {name=l20 lab=x1}
T {1 um: discharges node b before node a falls} 4100 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 0 0 0 {name=MN13 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4980 0 0 0 {name=l21 lab=CLK}
C {lab_pin.sym} 5020 0 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 5020 -30 0 1 {name=l23 lab=x1}
C {lab_pin.sym} 5020 30 0 1 {name=l24 lab=VSS}
T {1 um, stacked with the node a nmos} 5100 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=MP14 W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 250 0 0 {name=l25 lab=b1}
C {lab_pin.sym} 20 250 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 20 220 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 20 280 0 1 {name=l28 lab=q1}
T {1.5 um: raises q while the clock is high} 100 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 250 0 0 {name=MN14 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 250 0 0 {name=l29 lab=CLK}
C {lab_pin.sym} 1020 250 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 1020 220 0 1 {name=l31 lab=q1}
C {lab_pin.sym} 1020 280 0 1 {name=l32 lab=y1}
T {1 um, stacked with the node b nmos} 1100 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 250 0 0 {name=MN15 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 250 0 0 {name=l33 lab=b1}
C {lab_pin.sym} 2020 250 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 2020 220 0 1 {name=l35 lab=y1}
C {lab_pin.sym} 2020 280 0 1 {name=l36 lab=VSS}
T {1 um: lowers q while the clock is high} 2100 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 250 0 0 {name=MP15 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 250 0 0 {name=l37 lab=q1}
C {lab_pin.sym} 3020 250 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 3020 220 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 3020 280 0 1 {name=l40 lab=c2}
T {minimum inverter: static copy of q for the next clock} 3100 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 250 0 0 {name=MN16 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 250 0 0 {name=l41 lab=q1}
C {lab_pin.sym} 4020 250 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 4020 220 0 1 {name=l43 lab=c2}
C {lab_pin.sym} 4020 280 0 1 {name=l44 lab=VSS}
T {minimum inverter: static copy of q for the next clock} 4100 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MP21 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l45 lab=q2}
C {lab_pin.sym} 20 600 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 20 570 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 20 630 0 1 {name=l48 lab=s2}
T {0.84 um: this stage is clocked at 1.45 GHz at most} 100 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=MP22 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 600 0 0 {name=l49 lab=c2}
C {lab_pin.sym} 1020 600 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 1020 570 0 1 {name=l51 lab=s2}
C {lab_pin.sym} 1020 630 0 1 {name=l52 lab=a2}
T {0.84 um, stacked with the input pmos} 1100 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MN21 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 600 0 0 {name=l53 lab=q2}
C {lab_pin.sym} 2020 600 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 2020 570 0 1 {name=l55 lab=a2}
C {lab_pin.sym} 2020 630 0 1 {name=l56 lab=VSS}
T {minimum width} 2100 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 600 0 0 {name=MP23 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 600 0 0 {name=l57 lab=c2}
C {lab_pin.sym} 3020 600 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 3020 570 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 3020 630 0 1 {name=l60 lab=b2}
T {minimum width} 3100 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 600 0 0 {name=MN22 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 600 0 0 {name=l61 lab=a2}
C {lab_pin.sym} 4020 600 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 4020 570 0 1 {name=l63 lab=b2}
C {lab_pin.sym} 4020 630 0 1 {name=l64 lab=x2}
T {minimum width} 4100 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 600 0 0 {name=MN23 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4980 600 0 0 {name=l65 lab=c2}
C {lab_pin.sym} 5020 600 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 5020 570 0 1 {name=l67 lab=x2}
C {lab_pin.sym} 5020 630 0 1 {name=l68 lab=VSS}
T {minimum width} 5100 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 850 0 0 {name=MP24 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 850 0 0 {name=l69 lab=b2}
C {lab_pin.sym} 20 850 0 1 {name=l70 lab=VDD}
C {lab_pin.sym} 20 820 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 20 880 0 1 {name=l72 lab=q2}
T {0.84 um, twice n} 100 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 850 0 0 {name=MN24 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 850 0 0 {name=l73 lab=c2}
C {lab_pin.sym} 1020 850 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 1020 820 0 1 {name=l75 lab=q2}
C {lab_pin.sym} 1020 880 0 1 {name=l76 lab=y2}
T {minimum width} 1100 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 850 0 0 {name=MN25 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 850 0 0 {name=l77 lab=b2}
C {lab_pin.sym} 2020 850 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 2020 820 0 1 {name=l79 lab=y2}
C {lab_pin.sym} 2020 880 0 1 {name=l80 lab=VSS}
T {minimum width} 2100 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 850 0 0 {name=MP25 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 850 0 0 {name=l81 lab=q2}
C {lab_pin.sym} 3020 850 0 1 {name=l82 lab=VDD}
C {lab_pin.sym} 3020 820 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 3020 880 0 1 {name=l84 lab=c3}
T {static inverter: rail-to-rail clock or DIV16 from dynamic q} 3100 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 850 0 0 {name=MN26 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 850 0 0 {name=l85 lab=q2}
C {lab_pin.sym} 4020 850 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 4020 820 0 1 {name=l87 lab=c3}
C {lab_pin.sym} 4020 880 0 1 {name=l88 lab=VSS}
T {static inverter: rail-to-rail clock or DIV16 from dynamic q} 4100 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MP31 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l89 lab=q3}
C {lab_pin.sym} 20 1200 0 1 {name=l90 lab=VDD}
C {lab_pin.sym} 20 1170 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 20 1230 0 1 {name=l92 lab=s3}
T {0.84 um: this stage is clocked at 1.45 GHz at most} 100 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1200 0 0 {name=MP32 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1200 0 0 {name=l93 lab=c3}
C {lab_pin.sym} 1020 1200 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 1020 1170 0 1 {name=l95 lab=s3}
C {lab_pin.sym} 1020 1230 0 1 {name=l96 lab=a3}
T {0.84 um, stacked with the input pmos} 1100 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=MN31 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 1200 0 0 {name=l97 lab=q3}
C {lab_pin.sym} 2020 1200 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} 2020 1170 0 1 {name=l99 lab=a3}
C {lab_pin.sym} 2020 1230 0 1 {name=l100 lab=VSS}
T {minimum width} 2100 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1200 0 0 {name=MP33 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 1200 0 0 {name=l101 lab=c3}
C {lab_pin.sym} 3020 1200 0 1 {name=l102 lab=VDD}
C {lab_pin.sym} 3020 1170 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 3020 1230 0 1 {name=l104 lab=b3}
T {minimum width} 3100 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1200 0 0 {name=MN32 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 1200 0 0 {name=l105 lab=a3}
C {lab_pin.sym} 4020 1200 0 1 {name=l106 lab=VSS}
C {lab_pin.sym} 4020 1170 0 1 {name=l107 lab=b3}
C {lab_pin.sym} 4020 1230 0 1 {name=l108 lab=x3}
T {minimum width} 4100 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 1200 0 0 {name=MN33 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4980 1200 0 0 {name=l109 lab=c3}
C {lab_pin.sym} 5020 1200 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 5020 1170 0 1 {name=l111 lab=x3}
C {lab_pin.sym} 5020 1230 0 1 {name=l112 lab=VSS}
T {minimum width} 5100 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1450 0 0 {name=MP34 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1450 0 0 {name=l113 lab=b3}
C {lab_pin.sym} 20 1450 0 1 {name=l114 lab=VDD}
C {lab_pin.sym} 20 1420 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 20 1480 0 1 {name=l116 lab=q3}
T {0.84 um, twice n} 100 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1450 0 0 {name=MN34 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1450 0 0 {name=l117 lab=c3}
C {lab_pin.sym} 1020 1450 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 1020 1420 0 1 {name=l119 lab=q3}
C {lab_pin.sym} 1020 1480 0 1 {name=l120 lab=y3}
T {minimum width} 1100 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1450 0 0 {name=MN35 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 1450 0 0 {name=l121 lab=b3}
C {lab_pin.sym} 2020 1450 0 1 {name=l122 lab=VSS}
C {lab_pin.sym} 2020 1420 0 1 {name=l123 lab=y3}
C {lab_pin.sym} 2020 1480 0 1 {name=l124 lab=VSS}
T {minimum width} 2100 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1450 0 0 {name=MP35 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 1450 0 0 {name=l125 lab=q3}
C {lab_pin.sym} 3020 1450 0 1 {name=l126 lab=VDD}
C {lab_pin.sym} 3020 1420 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 3020 1480 0 1 {name=l128 lab=c4}
T {static inverter: rail-to-rail clock or DIV16 from dynamic q} 3100 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1450 0 0 {name=MN36 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 1450 0 0 {name=l129 lab=q3}
C {lab_pin.sym} 4020 1450 0 1 {name=l130 lab=VSS}
C {lab_pin.sym} 4020 1420 0 1 {name=l131 lab=c4}
C {lab_pin.sym} 4020 1480 0 1 {name=l132 lab=VSS}
T {static inverter: rail-to-rail clock or DIV16 from dynamic q} 4100 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MP41 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1800 0 0 {name=l133 lab=q4}
C {lab_pin.sym} 20 1800 0 1 {name=l134 lab=VDD}
C {lab_pin.sym} 20 1770 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 20 1830 0 1 {name=l136 lab=s4}
T {0.84 um: this stage is clocked at 1.45 GHz at most} 100 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1800 0 0 {name=MP42 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1800 0 0 {name=l137 lab=c4}
C {lab_pin.sym} 1020 1800 0 1 {name=l138 lab=VDD}
C {lab_pin.sym} 1020 1770 0 1 {name=l139 lab=s4}
C {lab_pin.sym} 1020 1830 0 1 {name=l140 lab=a4}
T {0.84 um, stacked with the input pmos} 1100 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1800 0 0 {name=MN41 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 1800 0 0 {name=l141 lab=q4}
C {lab_pin.sym} 2020 1800 0 1 {name=l142 lab=VSS}
C {lab_pin.sym} 2020 1770 0 1 {name=l143 lab=a4}
C {lab_pin.sym} 2020 1830 0 1 {name=l144 lab=VSS}
T {minimum width} 2100 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1800 0 0 {name=MP43 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 1800 0 0 {name=l145 lab=c4}
C {lab_pin.sym} 3020 1800 0 1 {name=l146 lab=VDD}
C {lab_pin.sym} 3020 1770 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 3020 1830 0 1 {name=l148 lab=b4}
T {minimum width} 3100 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1800 0 0 {name=MN42 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 1800 0 0 {name=l149 lab=a4}
C {lab_pin.sym} 4020 1800 0 1 {name=l150 lab=VSS}
C {lab_pin.sym} 4020 1770 0 1 {name=l151 lab=b4}
C {lab_pin.sym} 4020 1830 0 1 {name=l152 lab=x4}
T {minimum width} 4100 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 1800 0 0 {name=MN43 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4980 1800 0 0 {name=l153 lab=c4}
C {lab_pin.sym} 5020 1800 0 1 {name=l154 lab=VSS}
C {lab_pin.sym} 5020 1770 0 1 {name=l155 lab=x4}
C {lab_pin.sym} 5020 1830 0 1 {name=l156 lab=VSS}
T {minimum width} 5100 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2050 0 0 {name=MP44 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2050 0 0 {name=l157 lab=b4}
C {lab_pin.sym} 20 2050 0 1 {name=l158 lab=VDD}
C {lab_pin.sym} 20 2020 0 1 {name=l159 lab=VDD}
C {lab_pin.sym} 20 2080 0 1 {name=l160 lab=q4}
T {0.84 um, twice n} 100 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2050 0 0 {name=MN44 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 2050 0 0 {name=l161 lab=c4}
C {lab_pin.sym} 1020 2050 0 1 {name=l162 lab=VSS}
C {lab_pin.sym} 1020 2020 0 1 {name=l163 lab=q4}
C {lab_pin.sym} 1020 2080 0 1 {name=l164 lab=y4}
T {minimum width} 1100 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2050 0 0 {name=MN45 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 2050 0 0 {name=l165 lab=b4}
C {lab_pin.sym} 2020 2050 0 1 {name=l166 lab=VSS}
C {lab_pin.sym} 2020 2020 0 1 {name=l167 lab=y4}
C {lab_pin.sym} 2020 2080 0 1 {name=l168 lab=VSS}
T {minimum width} 2100 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 2050 0 0 {name=MP45 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 2050 0 0 {name=l169 lab=q4}
C {lab_pin.sym} 3020 2050 0 1 {name=l170 lab=VDD}
C {lab_pin.sym} 3020 2020 0 1 {name=l171 lab=VDD}
C {lab_pin.sym} 3020 2080 0 1 {name=l172 lab=DIV16}
T {static inverter: rail-to-rail clock or DIV16 from dynamic q} 3100 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 2050 0 0 {name=MN46 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 2050 0 0 {name=l173 lab=q4}
C {lab_pin.sym} 4020 2050 0 1 {name=l174 lab=VSS}
C {lab_pin.sym} 4020 2020 0 1 {name=l175 lab=DIV16}
C {lab_pin.sym} 4020 2080 0 1 {name=l176 lab=VSS}
T {static inverter: rail-to-rail clock or DIV16 from dynamic q} 4100 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5000 250 0 0 {name=MP16 W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4980 250 0 0 {name=l177 lab=VSS}
C {lab_pin.sym} 5020 250 0 1 {name=l178 lab=VDD}
C {lab_pin.sym} 5020 220 0 1 {name=l179 lab=VDD}
C {lab_pin.sym} 5020 280 0 1 {name=l180 lab=q1}
T {0.42/2 um pull-up, gate at VSS: 4 uA at cold holds q1 high at rest against MN14 with CLK at 0.7 V (0.7 uA), so every later clock rests low} 5100 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5000 850 0 0 {name=MP26 W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4980 850 0 0 {name=l181 lab=VSS}
C {lab_pin.sym} 5020 850 0 1 {name=l182 lab=VDD}
C {lab_pin.sym} 5020 820 0 1 {name=l183 lab=VDD}
C {lab_pin.sym} 5020 880 0 1 {name=l184 lab=q2}
T {0.42/4 um pull-up, gate at VSS: holds q2 high at rest, half the current of MP16 for twice the hold time} 5100 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5000 1450 0 0 {name=MP36 W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4980 1450 0 0 {name=l185 lab=VSS}
C {lab_pin.sym} 5020 1450 0 1 {name=l186 lab=VDD}
C {lab_pin.sym} 5020 1420 0 1 {name=l187 lab=VDD}
C {lab_pin.sym} 5020 1480 0 1 {name=l188 lab=q3}
T {0.42/8 um pull-up: half the current of MP26 for twice the hold time} 5100 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5000 2050 0 0 {name=MP46 W=0.42 L=16 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4980 2050 0 0 {name=l189 lab=VSS}
C {lab_pin.sym} 5020 2050 0 1 {name=l190 lab=VDD}
C {lab_pin.sym} 5020 2020 0 1 {name=l191 lab=VDD}
C {lab_pin.sym} 5020 2080 0 1 {name=l192 lab=q4}
T {0.42/16 um pull-up: half the current of MP36 for twice the hold time, so DIV16 rests low} 5100 2030 0 0 0.2 0.2 {}
