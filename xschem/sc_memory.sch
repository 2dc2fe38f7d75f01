v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switched-capacitor running-average memory} -200 -260 0 0 0.5 0.5 {}
T {alpha = C1 / (C1 + C2) = 2/5 by unit count} -200 -220 0 0 0.3 0.3 {}
T {sample gate: minimum size, VP settles through it in a few ns} -100 -140 0 0 0.2 0.2 {}
T {T-switch outer half: minimum size, closed with SAMPLE or UPDATE} 140 -120 0 0 0.2 0.2 {}
T {T-switch inner half: with MDP and MDN, the only junctions on BOUND.
pfet_01v8_lvt drain (12 fA/um of perimeter at 70 C) against the
nfet_g5v0d10v5 drain (16 fA at minimum size). The p+ drain is drawn
0.475 um long (ad=0.1995, pd=1.79) so the two cancel to about 0.1 fA
over the window. Both are five times
quieter than thin-oxide drains, so a 10 % junction spread
costs under 2 fA. L=0.5 keeps lvt channel leakage out to 1.45 V.} 380 -240 0 0 0.2 0.2 {}
T {shunt: midpoint to VMID while HOLD is high only} 600 -120 0 0 0.2 0.2 {}
T {local inverters and NOR: idle state is SAMPLE 0, UPDATE 0, HOLD 1} -100 230 0 0 0.2 0.2 {}
T {hvt: on when idle, off only in pulses} 40 280 0 0 0.12 0.12 {}
T {min nfet: 0.04 pA off} 40 440 0 0 0.12 0.12 {}
T {hvt: on when idle, off only in pulses} 240 280 0 0 0.12 0.12 {}
T {min nfet: 0.04 pA off} 240 440 0 0 0.12 0.12 {}
T {L=0.5: off when idle, 0.41 pA at tt} 440 280 0 0 0.12 0.12 {}
T {min nfet: on when idle} 440 440 0 0 0.12 0.12 {}
T {hvt: on when idle} 640 280 0 0 0.12 0.12 {}
T {hvt: on when idle} 640 440 0 0 0.12 0.12 {}
T {min nfet: 0.04 pA off} 840 280 0 0 0.12 0.12 {}
T {min nfet: 0.04 pA off} 840 440 0 0 0.12 0.12 {}
T {L=0.5: off when idle, 0.41 pA at tt} 1040 280 0 0 0.12 0.12 {}
T {min nfet: on when idle} 1040 440 0 0 0.12 0.12 {}
T {C1: 2 units of 100 fF (6.92 um square)} -40 520 0 0 0.2 0.2 {}
T {C2: 3 units of 100 fF, bottom plates on VSS} 260 520 0 0 0.2 0.2 {}
C {iopin.sym} -200 -180 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=VP}
C {ipin.sym} -200 -120 0 0 {name=p4 lab=SAMPLE}
C {ipin.sym} -200 -100 0 0 {name=p5 lab=UPDATE}
C {ipin.sym} -200 -80 0 0 {name=p6 lab=HOLD}
C {ipin.sym} -200 -60 0 0 {name=p7 lab=VMID}
C {iopin.sym} -200 -40 0 0 {name=p8 lab=BOUND}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MSN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=SAMPLE}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=TOP}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 120 0 0 {name=MSP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l5 lab=VP}
C {lab_pin.sym} -20 120 0 0 {name=l6 lab=SAMPLE_B}
C {lab_pin.sym} 20 150 0 0 {name=l7 lab=TOP}
C {lab_pin.sym} 20 120 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MON L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l9 lab=TOP}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=OUTER}
C {lab_pin.sym} 220 30 0 0 {name=l11 lab=MID}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 120 0 0 {name=MOP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 90 0 0 {name=l13 lab=TOP}
C {lab_pin.sym} 180 120 0 0 {name=l14 lab=OUTER_B}
C {lab_pin.sym} 220 150 0 0 {name=l15 lab=MID}
C {lab_pin.sym} 220 120 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=MIN L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l17 lab=BOUND}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=UPDATE}
C {lab_pin.sym} 420 30 0 0 {name=l19 lab=MID}
C {lab_pin.sym} 420 0 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 120 0 0 {name=MIP L=0.5 W=0.42 nf=1 mult=1 ad=0.1995 pd=1.79 as=0.1218 ps=1.42 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 90 0 0 {name=l21 lab=MID}
C {lab_pin.sym} 380 120 0 0 {name=l22 lab=UPDATE_B}
C {lab_pin.sym} 420 150 0 0 {name=l23 lab=BOUND}
C {lab_pin.sym} 420 120 0 0 {name=l24 lab=VDD}
T {dummy: gated with MIP, returns its
charge to BOUND alone as the switch opens;
p+ sides 0.43 um long: BOUND balances as
extracted, where each dummy's source takes
the net's whole diffusion once more} 860 100 0 0 0.12 0.12 {}
T {junction partner: gate held at VSS,
n+ sides at the generator's size;
balanced against MDP as extracted} 860 -20 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 0 0 0 {name=MDN L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l91 lab=BOUND}
C {lab_pin.sym} 780 0 0 0 {name=l92 lab=VSS}
C {lab_pin.sym} 820 30 0 0 {name=l93 lab=BOUND}
C {lab_pin.sym} 820 0 0 0 {name=l94 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 120 0 0 {name=MDP L=0.5 W=0.42 nf=1 mult=1 ad=0.1806 pd=1.70 as=0.1806 ps=1.70 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 90 0 0 {name=l95 lab=BOUND}
C {lab_pin.sym} 780 120 0 0 {name=l96 lab=UPDATE_B}
C {lab_pin.sym} 820 150 0 0 {name=l97 lab=BOUND}
C {lab_pin.sym} 820 120 0 0 {name=l98 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MHN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l25 lab=MID}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=HOLD}
C {lab_pin.sym} 620 30 0 0 {name=l27 lab=VMID}
C {lab_pin.sym} 620 0 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 120 0 0 {name=MHP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 90 0 0 {name=l29 lab=MID}
C {lab_pin.sym} 580 120 0 0 {name=l30 lab=HOLD_B}
C {lab_pin.sym} 620 150 0 0 {name=l31 lab=VMID}
C {lab_pin.sym} 620 120 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 300 0 0 {name=MISP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=SAMPLE}
C {lab_pin.sym} 20 330 0 0 {name=l35 lab=SAMPLE_B}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 420 0 0 {name=MISN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 390 0 0 {name=l37 lab=SAMPLE_B}
C {lab_pin.sym} -20 420 0 0 {name=l38 lab=SAMPLE}
C {lab_pin.sym} 20 450 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 20 420 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 300 0 0 {name=MIUP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 180 300 0 0 {name=l42 lab=UPDATE}
C {lab_pin.sym} 220 330 0 0 {name=l43 lab=UPDATE_B}
C {lab_pin.sym} 220 300 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 420 0 0 {name=MIUN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 390 0 0 {name=l45 lab=UPDATE_B}
C {lab_pin.sym} 180 420 0 0 {name=l46 lab=UPDATE}
C {lab_pin.sym} 220 450 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 220 420 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MIHP L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 380 300 0 0 {name=l50 lab=HOLD}
C {lab_pin.sym} 420 330 0 0 {name=l51 lab=HOLD_B}
C {lab_pin.sym} 420 300 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 420 0 0 {name=MIHN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 390 0 0 {name=l53 lab=HOLD_B}
C {lab_pin.sym} 380 420 0 0 {name=l54 lab=HOLD}
C {lab_pin.sym} 420 450 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 420 420 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 300 0 0 {name=MNSP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 580 300 0 0 {name=l58 lab=SAMPLE}
C {lab_pin.sym} 620 330 0 0 {name=l59 lab=NOR_STACK}
C {lab_pin.sym} 620 300 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 420 0 0 {name=MNUP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 620 390 0 0 {name=l61 lab=NOR_STACK}
C {lab_pin.sym} 580 420 0 0 {name=l62 lab=UPDATE}
C {lab_pin.sym} 620 450 0 0 {name=l63 lab=OUTER_B}
C {lab_pin.sym} 620 420 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MNSN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l65 lab=OUTER_B}
C {lab_pin.sym} 780 300 0 0 {name=l66 lab=SAMPLE}
C {lab_pin.sym} 820 330 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 820 300 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 420 0 0 {name=MNUN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 390 0 0 {name=l69 lab=OUTER_B}
C {lab_pin.sym} 780 420 0 0 {name=l70 lab=UPDATE}
C {lab_pin.sym} 820 450 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 820 420 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=MIOP L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 980 300 0 0 {name=l74 lab=OUTER_B}
C {lab_pin.sym} 1020 330 0 0 {name=l75 lab=OUTER}
C {lab_pin.sym} 1020 300 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 420 0 0 {name=MION L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 390 0 0 {name=l77 lab=OUTER}
C {lab_pin.sym} 980 420 0 0 {name=l78 lab=OUTER_B}
C {lab_pin.sym} 1020 450 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1020 420 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=C1A model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l81 lab=TOP}
C {lab_pin.sym} 0 630 0 0 {name=l82 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 600 0 0 {name=C1B model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 570 0 0 {name=l83 lab=TOP}
C {lab_pin.sym} 100 630 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 600 0 0 {name=C2A model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 570 0 0 {name=l85 lab=BOUND}
C {lab_pin.sym} 300 630 0 0 {name=l86 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 600 0 0 {name=C2B model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=l87 lab=BOUND}
C {lab_pin.sym} 400 630 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 600 0 0 {name=C2C model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 570 0 0 {name=l89 lab=BOUND}
C {lab_pin.sym} 500 630 0 0 {name=l90 lab=VSS}
