v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DCO core} 0 -160 0 0 0.4 0.4 {}
C {iopin.sym} 0 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -70 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -40 0 0 {name=p3 lab=EN}
C {iopin.sym} 0 -10 0 0 {name=p4 lab=IBIAS}
C {iopin.sym} 0 20 0 0 {name=p5 lab=OUTP}
C {iopin.sym} 0 50 0 0 {name=p6 lab=OUTN}

C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MBIAS W=11.2 L=0.35 nf=2 mult=1 ad=1.624 as=3.248 pd=11.78 ps=23.56 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=IBIAS}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VDD}
T {mirror input, 25 uA at 0.23 V overdrive, L 0.35 for ratio accuracy} 240 -10 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 200 150 0 0 {name=MPASS W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 120 0 1 {name=l5 lab=IBIAS}
C {lab_pin.sym} 180 150 0 0 {name=l6 lab=EN_B}
C {lab_pin.sym} 220 180 0 1 {name=l7 lab=TAIL_GATE}
C {lab_pin.sym} 220 150 0 1 {name=l8 lab=VDD}
T {enable pass, with MPASSN a transmission gate, because the pfet alone stalls the tail gate near its own threshold} 240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 150 0 0 {name=MPASSN W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 120 0 1 {name=l41 lab=TAIL_GATE}
C {lab_pin.sym} 480 150 0 0 {name=l42 lab=EN}
C {lab_pin.sym} 520 180 0 1 {name=l43 lab=IBIAS}
C {lab_pin.sym} 520 150 0 1 {name=l44 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=MOFF W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 180 300 0 0 {name=l10 lab=EN}
C {lab_pin.sym} 220 330 0 1 {name=l11 lab=TAIL_GATE}
C {lab_pin.sym} 220 300 0 1 {name=l12 lab=VDD}
T {pulls the tail gate to VDD while EN is low} 240 290 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 200 450 0 0 {name=MENP W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 420 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 180 450 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 220 480 0 1 {name=l15 lab=EN_B}
C {lab_pin.sym} 220 450 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 560 0 0 {name=MENN W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 530 0 1 {name=l17 lab=EN_B}
C {lab_pin.sym} 180 560 0 0 {name=l18 lab=EN}
C {lab_pin.sym} 220 590 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 220 560 0 1 {name=l20 lab=VSS}
T {enable inverter, minimum size, drives two small gates} 240 500 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MTAIL W=1019.2 L=0.35 nf=182 mult=1 ad=147.784 as=149.408 pd=1071.98 ps=1083.76 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 680 0 0 0 {name=l22 lab=TAIL_GATE}
C {lab_pin.sym} 720 30 0 1 {name=l23 lab=TAIL}
C {lab_pin.sym} 720 0 0 1 {name=l24 lab=VDD}
T {91 times the mirror input's fingers for the negative gm at slow with the wire loss. The real ratio is 72 to 82 (80 at typical, 2.0 mA), because the tail's drain sits 0.17 to 0.62 V below VDD while the input's sits 1.0 to 1.15 V below.} 740 -10 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 150 0 0 {name=MP1 W=120 L=0.35 nf=24 mult=1 ad=17.4 as=18.85 pd=126.96 ps=137.54 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 120 0 1 {name=l25 lab=TAIL}
C {lab_pin.sym} 680 150 0 0 {name=l26 lab=OUTN}
C {lab_pin.sym} 720 180 0 1 {name=l27 lab=OUTP}
C {lab_pin.sym} 720 150 0 1 {name=l28 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 300 0 0 {name=MP2 W=120 L=0.35 nf=24 mult=1 ad=17.4 as=18.85 pd=126.96 ps=137.54 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 270 0 1 {name=l29 lab=TAIL}
C {lab_pin.sym} 680 300 0 0 {name=l30 lab=OUTP}
C {lab_pin.sym} 720 330 0 1 {name=l31 lab=OUTN}
C {lab_pin.sym} 720 300 0 1 {name=l32 lab=TAIL}
T {PMOS pair, minimum L for speed, width sets gmp with the least tank load} 740 140 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 450 0 0 {name=MN1 W=48 L=0.15 nf=16 mult=1 ad=6.96 as=7.83 pd=52.64 ps=59.22 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 420 0 1 {name=l33 lab=OUTP}
C {lab_pin.sym} 680 450 0 0 {name=l34 lab=OUTN}
C {lab_pin.sym} 720 480 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 720 450 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 600 0 0 {name=MN2 W=48 L=0.15 nf=16 mult=1 ad=6.96 as=7.83 pd=52.64 ps=59.22 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 570 0 1 {name=l37 lab=OUTN}
C {lab_pin.sym} 680 600 0 0 {name=l38 lab=OUTP}
C {lab_pin.sym} 720 630 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 720 600 0 1 {name=l40 lab=VSS}
T {NMOS pair, sized with the PMOS pair to centre the tank near VDD/2} 740 440 0 0 0.2 0.2 {}
