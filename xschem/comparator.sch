v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator with a built-in threshold} -200 -320 0 0 0.5 0.5 {}
T {Q is 1 when V(INP) - V(INN) exceeds about 50 mV, decided while CLK is high and held while it is low} -200 -280 0 0 0.3 0.3 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -160 0 0 {name=p3 lab=INP}
C {ipin.sym} -200 -140 0 0 {name=p4 lab=INN}
C {ipin.sym} -200 -120 0 0 {name=p5 lab=CLK}
C {opin.sym} -200 -100 0 0 {name=p6 lab=Q}
T {input pair: 1 INP finger against 4 INN fingers, all in weak inversion,
so the threshold is n kT/q ln 4, about 50 mV at 27 C and PTAT.
W=0.9 L=1.6 (1.44 um2 a finger): the kit scales Vt mismatch by 1.24 at this
width, so the pair gives about 4.1 mV sigma. W is kept small because
every um of gate width couples about 3 fF from TAIL and the pair drains
onto an input, and one input is a floating bound.} 0 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MINP L=1.6 W=0.9 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=PAIR_P}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=INP}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MDUMMY1 L=1.6 W=0.9 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l5 lab=PAIR_P}
C {lab_pin.sym} 120 30 0 0 {name=l6 lab=TAIL}
C {lab_pin.sym} 80 0 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 120 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MDUMMY2 L=1.6 W=0.9 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l9 lab=PAIR_P}
C {lab_pin.sym} 220 30 0 0 {name=l10 lab=TAIL}
C {lab_pin.sym} 180 0 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MDUMMY3 L=1.6 W=0.9 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l13 lab=PAIR_P}
C {lab_pin.sym} 320 30 0 0 {name=l14 lab=TAIL}
C {lab_pin.sym} 280 0 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l16 lab=VSS}
T {dummies: gate off, so PAIR_P and PAIR_N carry 4 drains each} 100 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MINN1 L=1.6 W=0.9 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l17 lab=PAIR_N}
C {lab_pin.sym} 20 180 0 0 {name=l18 lab=TAIL}
C {lab_pin.sym} -20 150 0 0 {name=l19 lab=INN}
C {lab_pin.sym} 20 150 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 150 0 0 {name=MINN2 L=1.6 W=0.9 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 120 0 0 {name=l21 lab=PAIR_N}
C {lab_pin.sym} 120 180 0 0 {name=l22 lab=TAIL}
C {lab_pin.sym} 80 150 0 0 {name=l23 lab=INN}
C {lab_pin.sym} 120 150 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 150 0 0 {name=MINN3 L=1.6 W=0.9 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 120 0 0 {name=l25 lab=PAIR_N}
C {lab_pin.sym} 220 180 0 0 {name=l26 lab=TAIL}
C {lab_pin.sym} 180 150 0 0 {name=l27 lab=INN}
C {lab_pin.sym} 220 150 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=MINN4 L=1.6 W=0.9 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 120 0 0 {name=l29 lab=PAIR_N}
C {lab_pin.sym} 320 180 0 0 {name=l30 lab=TAIL}
C {lab_pin.sym} 280 150 0 0 {name=l31 lab=INN}
C {lab_pin.sym} 320 150 0 0 {name=l32 lab=VSS}
T {bias: exists only while CLK is high, so the cell draws no static current.
MREFERENCE (L=20, gate on VSS) gives 0.29, 0.53 and 0.84 uA at ss_cold, tt and ff_hot.
Its channel stays inverted, so closing MSWITCH dumps charge into BIAS;
CBIAS (16 fF) keeps that step near the diode voltage.
MSWITCH at L=0.5 leaks 0.4 pA at tt, against 14 pA at L=0.15.} 0 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 420 0 0 {name=MREFERENCE L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l33 lab=REFERENCE}
C {lab_pin.sym} 20 390 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} -20 420 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 20 420 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 150 420 0 0 {name=MSWITCH L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 450 0 0 {name=l37 lab=BIAS}
C {lab_pin.sym} 170 390 0 0 {name=l38 lab=REFERENCE}
C {lab_pin.sym} 130 420 0 0 {name=l39 lab=CLK_B}
C {lab_pin.sym} 170 420 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 420 0 0 {name=MBIASRESET L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 390 0 0 {name=l41 lab=BIAS}
C {lab_pin.sym} 320 450 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 280 420 0 0 {name=l43 lab=CLK_B}
C {lab_pin.sym} 320 420 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 450 420 0 0 {name=MDIODE L=1 W=1.68 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 390 0 0 {name=l45 lab=BIAS}
C {lab_pin.sym} 470 450 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 430 420 0 0 {name=l47 lab=BIAS}
C {lab_pin.sym} 470 420 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 420 0 0 {name=MTAIL L=1.2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 390 0 0 {name=l49 lab=TAIL}
C {lab_pin.sym} 620 450 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 580 420 0 0 {name=l51 lab=BIAS}
C {lab_pin.sym} 620 420 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 420 0 0 {name=CBIAS model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 750 390 0 0 {name=l53 lab=BIAS}
C {lab_pin.sym} 750 450 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 420 0 0 {name=CTAIL model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 850 390 0 0 {name=l55 lab=TAIL}
C {lab_pin.sym} 850 450 0 0 {name=l56 lab=VSS}
T {tail: W/L 0.35 against 1.68 for the diode, 60 to 240 nA, so each finger
carries a few tens of nA and stays in weak inversion over the 0.7 to 1.4 V window.
CTAIL (80 fF) slows the rise of TAIL while CLK is low, which halves the
charge kicked onto the inputs at the next decision and the gap between
the two input polarities.} 450 480 0 0 0.2 0.2 {}
T {cascodes: lvt, gate on VDD, keep the pair drains
still while DRAIN_P and DRAIN_N fall, to cut kickback} 1000 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=MCASCODEP L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l57 lab=DRAIN_P}
C {lab_pin.sym} 1020 30 0 0 {name=l58 lab=PAIR_P}
C {lab_pin.sym} 980 0 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 1020 0 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1150 0 0 0 {name=MCASCODEN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1170 -30 0 0 {name=l61 lab=DRAIN_N}
C {lab_pin.sym} 1170 30 0 0 {name=l62 lab=PAIR_N}
C {lab_pin.sym} 1130 0 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 1170 0 0 0 {name=l64 lab=VSS}
T {latch: minimum size. lvt nfets start regenerating after a smaller
fall of the drains. The pfets stay standard Vt: lvt pfets would hold
both latch nodes up against the starved tail at ff_hot.} 1000 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 200 0 0 {name=MLATCHNP L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l65 lab=LATCH_P}
C {lab_pin.sym} 1020 230 0 0 {name=l66 lab=DRAIN_P}
C {lab_pin.sym} 980 200 0 0 {name=l67 lab=LATCH_N}
C {lab_pin.sym} 1020 200 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1150 200 0 0 {name=MLATCHNN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1170 170 0 0 {name=l69 lab=LATCH_N}
C {lab_pin.sym} 1170 230 0 0 {name=l70 lab=DRAIN_N}
C {lab_pin.sym} 1130 200 0 0 {name=l71 lab=LATCH_P}
C {lab_pin.sym} 1170 200 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 200 0 0 {name=MLATCHPP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 230 0 0 {name=l73 lab=LATCH_P}
C {lab_pin.sym} 1320 170 0 0 {name=l74 lab=VDD}
C {lab_pin.sym} 1280 200 0 0 {name=l75 lab=LATCH_N}
C {lab_pin.sym} 1320 200 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1450 200 0 0 {name=MLATCHPN L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 230 0 0 {name=l77 lab=LATCH_N}
C {lab_pin.sym} 1470 170 0 0 {name=l78 lab=VDD}
C {lab_pin.sym} 1430 200 0 0 {name=l79 lab=LATCH_P}
C {lab_pin.sym} 1470 200 0 0 {name=l80 lab=VDD}
T {reset: minimum pfets, all four nodes to VDD while CLK is low} 1000 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 350 0 0 {name=MRESETLP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 380 0 0 {name=l81 lab=LATCH_P}
C {lab_pin.sym} 1020 320 0 0 {name=l82 lab=VDD}
C {lab_pin.sym} 980 350 0 0 {name=l83 lab=CLK}
C {lab_pin.sym} 1020 350 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1150 350 0 0 {name=MRESETLN L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1170 380 0 0 {name=l85 lab=LATCH_N}
C {lab_pin.sym} 1170 320 0 0 {name=l86 lab=VDD}
C {lab_pin.sym} 1130 350 0 0 {name=l87 lab=CLK}
C {lab_pin.sym} 1170 350 0 0 {name=l88 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 350 0 0 {name=MRESETDP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 380 0 0 {name=l89 lab=DRAIN_P}
C {lab_pin.sym} 1320 320 0 0 {name=l90 lab=VDD}
C {lab_pin.sym} 1280 350 0 0 {name=l91 lab=CLK}
C {lab_pin.sym} 1320 350 0 0 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1450 350 0 0 {name=MRESETDN L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 380 0 0 {name=l93 lab=DRAIN_N}
C {lab_pin.sym} 1470 320 0 0 {name=l94 lab=VDD}
C {lab_pin.sym} 1430 350 0 0 {name=l95 lab=CLK}
C {lab_pin.sym} 1470 350 0 0 {name=l96 lab=VDD}
T {clock inverter: minimum size} 1600 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MCLOCKN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l97 lab=CLK_B}
C {lab_pin.sym} 1620 30 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} 1580 0 0 0 {name=l99 lab=CLK}
C {lab_pin.sym} 1620 0 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1750 0 0 0 {name=MCLOCKP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 30 0 0 {name=l101 lab=CLK_B}
C {lab_pin.sym} 1770 -30 0 0 {name=l102 lab=VDD}
C {lab_pin.sym} 1730 0 0 0 {name=l103 lab=CLK}
C {lab_pin.sym} 1770 0 0 0 {name=l104 lab=VDD}
T {output latch: NAND pair, holds Q while both latch nodes are high.
A latch node only falls to about TAIL (0.7 V at ss_cold, top of the window),
so the pfets are standard Vt at L=0.2: 0.6 uA at VSG=0.9 V against 0.25 uA
in the opposing nfet, and 3.5 pA of leakage at tt.} 1600 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=MSETP L=0.2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 230 0 0 {name=l105 lab=Q}
C {lab_pin.sym} 1620 170 0 0 {name=l106 lab=VDD}
C {lab_pin.sym} 1580 200 0 0 {name=l107 lab=LATCH_P}
C {lab_pin.sym} 1620 200 0 0 {name=l108 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1750 200 0 0 {name=MHOLDQP L=0.2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 230 0 0 {name=l109 lab=Q}
C {lab_pin.sym} 1770 170 0 0 {name=l110 lab=VDD}
C {lab_pin.sym} 1730 200 0 0 {name=l111 lab=Q_B}
C {lab_pin.sym} 1770 200 0 0 {name=l112 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1900 200 0 0 {name=MSETN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 170 0 0 {name=l113 lab=Q}
C {lab_pin.sym} 1920 230 0 0 {name=l114 lab=STACK_Q}
C {lab_pin.sym} 1880 200 0 0 {name=l115 lab=LATCH_P}
C {lab_pin.sym} 1920 200 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2050 200 0 0 {name=MHOLDQN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2070 170 0 0 {name=l117 lab=STACK_Q}
C {lab_pin.sym} 2070 230 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 2030 200 0 0 {name=l119 lab=Q_B}
C {lab_pin.sym} 2070 200 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 350 0 0 {name=MCLEARP L=0.2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 380 0 0 {name=l121 lab=Q_B}
C {lab_pin.sym} 1620 320 0 0 {name=l122 lab=VDD}
C {lab_pin.sym} 1580 350 0 0 {name=l123 lab=LATCH_N}
C {lab_pin.sym} 1620 350 0 0 {name=l124 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1750 350 0 0 {name=MHOLDBP L=0.2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 380 0 0 {name=l125 lab=Q_B}
C {lab_pin.sym} 1770 320 0 0 {name=l126 lab=VDD}
C {lab_pin.sym} 1730 350 0 0 {name=l127 lab=Q}
C {lab_pin.sym} 1770 350 0 0 {name=l128 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1900 350 0 0 {name=MCLEARN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 320 0 0 {name=l129 lab=Q_B}
C {lab_pin.sym} 1920 380 0 0 {name=l130 lab=STACK_Q_B}
C {lab_pin.sym} 1880 350 0 0 {name=l131 lab=LATCH_N}
C {lab_pin.sym} 1920 350 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2050 350 0 0 {name=MHOLDBN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2070 320 0 0 {name=l133 lab=STACK_Q_B}
C {lab_pin.sym} 2070 380 0 0 {name=l134 lab=VSS}
C {lab_pin.sym} 2030 350 0 0 {name=l135 lab=Q}
C {lab_pin.sym} 2070 350 0 0 {name=l136 lab=VSS}
T {estimated wire loads, replaced by extraction (equal on both sides)} 1000 520 0 0 0.2 0.2 {}
C {capa.sym} 1000 600 0 0 {name=CWINP value=1f m=1}
C {lab_pin.sym} 1000 570 0 0 {name=l137 lab=INP}
C {lab_pin.sym} 1000 630 0 0 {name=l138 lab=VSS}
C {capa.sym} 1100 600 0 0 {name=CWINN value=1f m=1}
C {lab_pin.sym} 1100 570 0 0 {name=l139 lab=INN}
C {lab_pin.sym} 1100 630 0 0 {name=l140 lab=VSS}
C {capa.sym} 1200 600 0 0 {name=CWTAIL value=1.5f m=1}
C {lab_pin.sym} 1200 570 0 0 {name=l141 lab=TAIL}
C {lab_pin.sym} 1200 630 0 0 {name=l142 lab=VSS}
C {capa.sym} 1300 600 0 0 {name=CWPAIRP value=1f m=1}
C {lab_pin.sym} 1300 570 0 0 {name=l143 lab=PAIR_P}
C {lab_pin.sym} 1300 630 0 0 {name=l144 lab=VSS}
C {capa.sym} 1400 600 0 0 {name=CWPAIRN value=1f m=1}
C {lab_pin.sym} 1400 570 0 0 {name=l145 lab=PAIR_N}
C {lab_pin.sym} 1400 630 0 0 {name=l146 lab=VSS}
C {capa.sym} 1500 600 0 0 {name=CWDRAINP value=0.5f m=1}
C {lab_pin.sym} 1500 570 0 0 {name=l147 lab=DRAIN_P}
C {lab_pin.sym} 1500 630 0 0 {name=l148 lab=VSS}
C {capa.sym} 1600 600 0 0 {name=CWDRAINN value=0.5f m=1}
C {lab_pin.sym} 1600 570 0 0 {name=l149 lab=DRAIN_N}
C {lab_pin.sym} 1600 630 0 0 {name=l150 lab=VSS}
C {capa.sym} 1700 600 0 0 {name=CWLATCHP value=0.5f m=1}
C {lab_pin.sym} 1700 570 0 0 {name=l151 lab=LATCH_P}
C {lab_pin.sym} 1700 630 0 0 {name=l152 lab=VSS}
C {capa.sym} 1800 600 0 0 {name=CWLATCHN value=0.5f m=1}
C {lab_pin.sym} 1800 570 0 0 {name=l153 lab=LATCH_N}
C {lab_pin.sym} 1800 630 0 0 {name=l154 lab=VSS}
C {capa.sym} 1900 600 0 0 {name=CWQ value=0.5f m=1}
C {lab_pin.sym} 1900 570 0 0 {name=l155 lab=Q}
C {lab_pin.sym} 1900 630 0 0 {name=l156 lab=VSS}
C {capa.sym} 2000 600 0 0 {name=CWQB value=0.5f m=1}
C {lab_pin.sym} 2000 570 0 0 {name=l157 lab=Q_B}
C {lab_pin.sym} 2000 630 0 0 {name=l158 lab=VSS}
C {capa.sym} 2100 600 0 0 {name=CWBIAS value=1f m=1}
C {lab_pin.sym} 2100 570 0 0 {name=l159 lab=BIAS}
C {lab_pin.sym} 2100 630 0 0 {name=l160 lab=VSS}
