v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LSB bank} 0 -160 0 0 0.4 0.4 {}
C {iopin.sym} 0 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -70 0 0 {name=p2 lab=VSS}
C {iopin.sym} 0 -40 0 0 {name=p3 lab=OUTP}
C {iopin.sym} 0 -10 0 0 {name=p4 lab=OUTN}
C {ipin.sym} 0 20 0 0 {name=p5 lab=LSB[4:0]}
T {Each unit is a MIM pair with a switch between its bottom plates. A unit that is off has its plates biased from VMID (0.65 VDD) through its resistors and its switch gate at 0 V, so the switch sees Vgs of about -0.65 VDD and its junctions stay reverse biased over the swing.} 0 60 0 0 0.2 0.2 {}

T {unit 5.2 fF per side, 2.2 fF differential step} 200 -130 0 0 0.2 0.2 {}
T {switch 1 um, Q near 90 against the unit} 200 -110 0 0 0.2 0.2 {}
T {bias 50 kohm, 45 uS across the tank with every bit off} 200 -90 0 0 0.2 0.2 {}
T {control inverters near minimum, one pair per bit} 200 -70 0 0 0.2 0.2 {}
T {The plate bias inverters run from VMID (0.65 VDD), so an off unit's plates swing about 0.6 to 1.85 V and no switch sees more than 1.95 V. At VDD the plates reached 2.5 V at fast.} 1200 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 -30 0 0 {name=RMIDTOP W=0.35 L=66.5 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1300 -60 0 1 {name=lm1 lab=VDD}
C {lab_pin.sym} 1300 0 0 1 {name=lm2 lab=VMID}
C {lab_pin.sym} 1280 -30 0 0 {name=lm3 lab=VSS}
T {70 kohm, with 130 kohm below sets 0.65 VDD at 9 uA} 1320 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 60 0 0 {name=RMIDBOT W=0.35 L=124 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1300 30 0 1 {name=lm4 lab=VMID}
C {lab_pin.sym} 1300 90 0 1 {name=lm5 lab=VSS}
C {lab_pin.sym} 1280 60 0 0 {name=lm6 lab=VSS}
T {130 kohm} 1320 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1450 30 0 0 {name=CMID W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1450 0 0 1 {name=lm7 lab=VMID}
C {lab_pin.sym} 1450 60 0 1 {name=lm8 lab=VSS}
T {200 fF decoupling, holds VMID against plate currents} 1470 20 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=MGP0 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l0_1 lab=VDD}
C {lab_pin.sym} 180 100 0 0 {name=l0_2 lab=LSB[0]}
C {lab_pin.sym} 220 130 0 1 {name=l0_3 lab=GATE0}
C {lab_pin.sym} 220 100 0 1 {name=l0_4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MGN0 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l0_5 lab=GATE0}
C {lab_pin.sym} 180 200 0 0 {name=l0_6 lab=LSB[0]}
C {lab_pin.sym} 220 230 0 1 {name=l0_7 lab=VSS}
C {lab_pin.sym} 220 200 0 1 {name=l0_8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=MBP0 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l0_9 lab=VMID}
C {lab_pin.sym} 380 100 0 0 {name=l0_10 lab=GATE0}
C {lab_pin.sym} 420 130 0 1 {name=l0_11 lab=BIAS0}
C {lab_pin.sym} 420 100 0 1 {name=l0_12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MBN0 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l0_13 lab=BIAS0}
C {lab_pin.sym} 380 200 0 0 {name=l0_14 lab=GATE0}
C {lab_pin.sym} 420 230 0 1 {name=l0_15 lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=l0_16 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 100 0 0 {name=CP0 W=1.45 L=1.45 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 70 0 1 {name=l0_17 lab=OUTP}
C {lab_pin.sym} 600 130 0 1 {name=l0_18 lab=PLATEP0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 100 0 0 {name=CN0 W=1.45 L=1.45 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 700 70 0 1 {name=l0_19 lab=OUTN}
C {lab_pin.sym} 700 130 0 1 {name=l0_20 lab=PLATEN0}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MSW0 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l0_21 lab=PLATEP0}
C {lab_pin.sym} 780 200 0 0 {name=l0_22 lab=GATE0}
C {lab_pin.sym} 820 230 0 1 {name=l0_23 lab=PLATEN0}
C {lab_pin.sym} 820 200 0 1 {name=l0_24 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 100 0 0 {name=RP0 W=0.35 L=47 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1000 70 0 1 {name=l0_25 lab=PLATEP0}
C {lab_pin.sym} 1000 130 0 1 {name=l0_26 lab=BIAS0}
C {lab_pin.sym} 980 100 0 0 {name=l0_27 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1100 100 0 0 {name=RN0 W=0.35 L=47 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1100 70 0 1 {name=l0_28 lab=PLATEN0}
C {lab_pin.sym} 1100 130 0 1 {name=l0_29 lab=BIAS0}
C {lab_pin.sym} 1080 100 0 0 {name=l0_30 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MGP1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l1_1 lab=VDD}
C {lab_pin.sym} 180 400 0 0 {name=l1_2 lab=LSB[1]}
C {lab_pin.sym} 220 430 0 1 {name=l1_3 lab=GATE1}
C {lab_pin.sym} 220 400 0 1 {name=l1_4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=MGN1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l1_5 lab=GATE1}
C {lab_pin.sym} 180 500 0 0 {name=l1_6 lab=LSB[1]}
C {lab_pin.sym} 220 530 0 1 {name=l1_7 lab=VSS}
C {lab_pin.sym} 220 500 0 1 {name=l1_8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MBP1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l1_9 lab=VMID}
C {lab_pin.sym} 380 400 0 0 {name=l1_10 lab=GATE1}
C {lab_pin.sym} 420 430 0 1 {name=l1_11 lab=BIAS1}
C {lab_pin.sym} 420 400 0 1 {name=l1_12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=MBN1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l1_13 lab=BIAS1}
C {lab_pin.sym} 380 500 0 0 {name=l1_14 lab=GATE1}
C {lab_pin.sym} 420 530 0 1 {name=l1_15 lab=VSS}
C {lab_pin.sym} 420 500 0 1 {name=l1_16 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 400 0 0 {name=CP1[1:0] W=1.45 L=1.45 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 1 {name=l1_17 lab=OUTP}
C {lab_pin.sym} 600 430 0 1 {name=l1_18 lab=PLATEP1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 400 0 0 {name=CN1[1:0] W=1.45 L=1.45 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 700 370 0 1 {name=l1_19 lab=OUTN}
C {lab_pin.sym} 700 430 0 1 {name=l1_20 lab=PLATEN1}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=MSW1[1:0] W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l1_21 lab=PLATEP1}
C {lab_pin.sym} 780 500 0 0 {name=l1_22 lab=GATE1}
C {lab_pin.sym} 820 530 0 1 {name=l1_23 lab=PLATEN1}
C {lab_pin.sym} 820 500 0 1 {name=l1_24 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 400 0 0 {name=RP1 W=0.35 L=47 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1000 370 0 1 {name=l1_25 lab=PLATEP1}
C {lab_pin.sym} 1000 430 0 1 {name=l1_26 lab=BIAS1}
C {lab_pin.sym} 980 400 0 0 {name=l1_27 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1100 400 0 0 {name=RN1 W=0.35 L=47 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1100 370 0 1 {name=l1_28 lab=PLATEN1}
C {lab_pin.sym} 1100 430 0 1 {name=l1_29 lab=BIAS1}
C {lab_pin.sym} 1080 400 0 0 {name=l1_30 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 200 700 0 0 {name=MGP2 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 670 0 1 {name=l2_1 lab=VDD}
C {lab_pin.sym} 180 700 0 0 {name=l2_2 lab=LSB[2]}
C {lab_pin.sym} 220 730 0 1 {name=l2_3 lab=GATE2}
C {lab_pin.sym} 220 700 0 1 {name=l2_4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=MGN2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l2_5 lab=GATE2}
C {lab_pin.sym} 180 800 0 0 {name=l2_6 lab=LSB[2]}
C {lab_pin.sym} 220 830 0 1 {name=l2_7 lab=VSS}
C {lab_pin.sym} 220 800 0 1 {name=l2_8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 700 0 0 {name=MBP2 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 670 0 1 {name=l2_9 lab=VMID}
C {lab_pin.sym} 380 700 0 0 {name=l2_10 lab=GATE2}
C {lab_pin.sym} 420 730 0 1 {name=l2_11 lab=BIAS2}
C {lab_pin.sym} 420 700 0 1 {name=l2_12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MBN2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l2_13 lab=BIAS2}
C {lab_pin.sym} 380 800 0 0 {name=l2_14 lab=GATE2}
C {lab_pin.sym} 420 830 0 1 {name=l2_15 lab=VSS}
C {lab_pin.sym} 420 800 0 1 {name=l2_16 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 700 0 0 {name=CP2[3:0] W=1.45 L=1.45 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 670 0 1 {name=l2_17 lab=OUTP}
C {lab_pin.sym} 600 730 0 1 {name=l2_18 lab=PLATEP2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 700 0 0 {name=CN2[3:0] W=1.45 L=1.45 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 700 670 0 1 {name=l2_19 lab=OUTN}
C {lab_pin.sym} 700 730 0 1 {name=l2_20 lab=PLATEN2}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=MSW2[3:0] W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l2_21 lab=PLATEP2}
C {lab_pin.sym} 780 800 0 0 {name=l2_22 lab=GATE2}
C {lab_pin.sym} 820 830 0 1 {name=l2_23 lab=PLATEN2}
C {lab_pin.sym} 820 800 0 1 {name=l2_24 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 700 0 0 {name=RP2 W=0.35 L=47 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1000 670 0 1 {name=l2_25 lab=PLATEP2}
C {lab_pin.sym} 1000 730 0 1 {name=l2_26 lab=BIAS2}
C {lab_pin.sym} 980 700 0 0 {name=l2_27 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1100 700 0 0 {name=RN2 W=0.35 L=47 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1100 670 0 1 {name=l2_28 lab=PLATEN2}
C {lab_pin.sym} 1100 730 0 1 {name=l2_29 lab=BIAS2}
C {lab_pin.sym} 1080 700 0 0 {name=l2_30 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 200 1000 0 0 {name=MGP3 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l3_1 lab=VDD}
C {lab_pin.sym} 180 1000 0 0 {name=l3_2 lab=LSB[3]}
C {lab_pin.sym} 220 1030 0 1 {name=l3_3 lab=GATE3}
C {lab_pin.sym} 220 1000 0 1 {name=l3_4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 1100 0 0 {name=MGN3 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1070 0 1 {name=l3_5 lab=GATE3}
C {lab_pin.sym} 180 1100 0 0 {name=l3_6 lab=LSB[3]}
C {lab_pin.sym} 220 1130 0 1 {name=l3_7 lab=VSS}
C {lab_pin.sym} 220 1100 0 1 {name=l3_8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=MBP3 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l3_9 lab=VMID}
C {lab_pin.sym} 380 1000 0 0 {name=l3_10 lab=GATE3}
C {lab_pin.sym} 420 1030 0 1 {name=l3_11 lab=BIAS3}
C {lab_pin.sym} 420 1000 0 1 {name=l3_12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 1100 0 0 {name=MBN3 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1070 0 1 {name=l3_13 lab=BIAS3}
C {lab_pin.sym} 380 1100 0 0 {name=l3_14 lab=GATE3}
C {lab_pin.sym} 420 1130 0 1 {name=l3_15 lab=VSS}
C {lab_pin.sym} 420 1100 0 1 {name=l3_16 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1000 0 0 {name=CP3[7:0] W=1.45 L=1.45 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 970 0 1 {name=l3_17 lab=OUTP}
C {lab_pin.sym} 600 1030 0 1 {name=l3_18 lab=PLATEP3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1000 0 0 {name=CN3[7:0] W=1.45 L=1.45 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 700 970 0 1 {name=l3_19 lab=OUTN}
C {lab_pin.sym} 700 1030 0 1 {name=l3_20 lab=PLATEN3}
C {sky130_fd_pr/nfet_01v8.sym} 800 1100 0 0 {name=MSW3[7:0] W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1070 0 1 {name=l3_21 lab=PLATEP3}
C {lab_pin.sym} 780 1100 0 0 {name=l3_22 lab=GATE3}
C {lab_pin.sym} 820 1130 0 1 {name=l3_23 lab=PLATEN3}
C {lab_pin.sym} 820 1100 0 1 {name=l3_24 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 1000 0 0 {name=RP3 W=0.35 L=47 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1000 970 0 1 {name=l3_25 lab=PLATEP3}
C {lab_pin.sym} 1000 1030 0 1 {name=l3_26 lab=BIAS3}
C {lab_pin.sym} 980 1000 0 0 {name=l3_27 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1100 1000 0 0 {name=RN3 W=0.35 L=47 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1100 970 0 1 {name=l3_28 lab=PLATEN3}
C {lab_pin.sym} 1100 1030 0 1 {name=l3_29 lab=BIAS3}
C {lab_pin.sym} 1080 1000 0 0 {name=l3_30 lab=VSS}

C {sky130_fd_pr/pfet_01v8.sym} 200 1300 0 0 {name=MGP4 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1270 0 1 {name=l4_1 lab=VDD}
C {lab_pin.sym} 180 1300 0 0 {name=l4_2 lab=LSB[4]}
C {lab_pin.sym} 220 1330 0 1 {name=l4_3 lab=GATE4}
C {lab_pin.sym} 220 1300 0 1 {name=l4_4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 1400 0 0 {name=MGN4 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1370 0 1 {name=l4_5 lab=GATE4}
C {lab_pin.sym} 180 1400 0 0 {name=l4_6 lab=LSB[4]}
C {lab_pin.sym} 220 1430 0 1 {name=l4_7 lab=VSS}
C {lab_pin.sym} 220 1400 0 1 {name=l4_8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 1300 0 0 {name=MBP4 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1270 0 1 {name=l4_9 lab=VMID}
C {lab_pin.sym} 380 1300 0 0 {name=l4_10 lab=GATE4}
C {lab_pin.sym} 420 1330 0 1 {name=l4_11 lab=BIAS4}
C {lab_pin.sym} 420 1300 0 1 {name=l4_12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 1400 0 0 {name=MBN4 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1370 0 1 {name=l4_13 lab=BIAS4}
C {lab_pin.sym} 380 1400 0 0 {name=l4_14 lab=GATE4}
C {lab_pin.sym} 420 1430 0 1 {name=l4_15 lab=VSS}
C {lab_pin.sym} 420 1400 0 1 {name=l4_16 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1300 0 0 {name=CP4[15:0] W=1.45 L=1.45 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 1270 0 1 {name=l4_17 lab=OUTP}
C {lab_pin.sym} 600 1330 0 1 {name=l4_18 lab=PLATEP4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1300 0 0 {name=CN4[15:0] W=1.45 L=1.45 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 700 1270 0 1 {name=l4_19 lab=OUTN}
C {lab_pin.sym} 700 1330 0 1 {name=l4_20 lab=PLATEN4}
C {sky130_fd_pr/nfet_01v8.sym} 800 1400 0 0 {name=MSW4[15:0] W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1370 0 1 {name=l4_21 lab=PLATEP4}
C {lab_pin.sym} 780 1400 0 0 {name=l4_22 lab=GATE4}
C {lab_pin.sym} 820 1430 0 1 {name=l4_23 lab=PLATEN4}
C {lab_pin.sym} 820 1400 0 1 {name=l4_24 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 1300 0 0 {name=RP4 W=0.35 L=47 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1000 1270 0 1 {name=l4_25 lab=PLATEP4}
C {lab_pin.sym} 1000 1330 0 1 {name=l4_26 lab=BIAS4}
C {lab_pin.sym} 980 1300 0 0 {name=l4_27 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1100 1300 0 0 {name=RN4 W=0.35 L=47 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1100 1270 0 1 {name=l4_28 lab=PLATEN4}
C {lab_pin.sym} 1100 1330 0 1 {name=l4_29 lab=BIAS4}
C {lab_pin.sym} 1080 1300 0 0 {name=l4_30 lab=VSS}

