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
C {ipin.sym} -200 -100 0 0 {name=p6 lab=VBN}
C {opin.sym} -200 -80 0 0 {name=p7 lab=Q}
T {input pair: 1 INP finger against 4 INN fingers near weak inversion,
so the threshold is about n kT/q ln 3.6, 44 to 57 mV over corners.
INP is W=2.0 against 1.8 for each INN finger, which centres the drawn
pair within 42 to 58 mV at the skewed process corners too.
L=0.8: each finger's channel charge scales with L squared and
is dumped onto a floating bound when TAIL falls at the start of a
decision, so L is kept short. 1.44 um2 a finger gives about 3.4 mV of
Vt sigma, 3.8 mV at the input.} 0 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MINP L=0.8 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=PAIR_P}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=INP}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MDUMMY1 L=0.8 W=1.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l5 lab=PAIR_P}
C {lab_pin.sym} 120 30 0 0 {name=l6 lab=TAIL}
C {lab_pin.sym} 80 0 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 120 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MDUMMY2 L=0.8 W=1.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l9 lab=PAIR_P}
C {lab_pin.sym} 220 30 0 0 {name=l10 lab=TAIL}
C {lab_pin.sym} 180 0 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MDUMMY3 L=0.8 W=1.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l13 lab=PAIR_P}
C {lab_pin.sym} 320 30 0 0 {name=l14 lab=TAIL}
C {lab_pin.sym} 280 0 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l16 lab=VSS}
T {dummies: gate off, so PAIR_P and PAIR_N carry 4 drains each} 100 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MINN1 L=0.8 W=1.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l17 lab=PAIR_N}
C {lab_pin.sym} 20 180 0 0 {name=l18 lab=TAIL}
C {lab_pin.sym} -20 150 0 0 {name=l19 lab=INN}
C {lab_pin.sym} 20 150 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 150 0 0 {name=MINN2 L=0.8 W=1.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 120 0 0 {name=l21 lab=PAIR_N}
C {lab_pin.sym} 120 180 0 0 {name=l22 lab=TAIL}
C {lab_pin.sym} 80 150 0 0 {name=l23 lab=INN}
C {lab_pin.sym} 120 150 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 150 0 0 {name=MINN3 L=0.8 W=1.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 120 0 0 {name=l25 lab=PAIR_N}
C {lab_pin.sym} 220 180 0 0 {name=l26 lab=TAIL}
C {lab_pin.sym} 180 150 0 0 {name=l27 lab=INN}
C {lab_pin.sym} 220 150 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=MINN4 L=0.8 W=1.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 120 0 0 {name=l29 lab=PAIR_N}
C {lab_pin.sym} 320 180 0 0 {name=l30 lab=TAIL}
C {lab_pin.sym} 280 150 0 0 {name=l31 lab=INN}
C {lab_pin.sym} 320 150 0 0 {name=l32 lab=VSS}
T {tail: three times the bench bias VBN (W 1.26 against 0.42, same L),
about 450 nA. At 150 nA a decision took 320 ns at ff_hot on the drawn
pair, and the kick of the bound side's gate charge lowered the max
comparator's threshold 4 mV below the min comparator's. L=2 keeps it saturated with TAIL at 0.15 V, the
bottom of the input window at ff_hot. No capacitor on TAIL, so the pair
conducts within a few ns of the clock.
switch: below the mirror, driven by CLK_D so that the reset devices are
off before the tail draws current. W=0.84 keeps its drop under 1 mV.} 0 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 420 0 0 {name=MTAIL L=2 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 390 0 0 {name=l33 lab=TAIL}
C {lab_pin.sym} 20 450 0 0 {name=l34 lab=FOOT}
C {lab_pin.sym} -20 420 0 0 {name=l35 lab=VBN}
C {lab_pin.sym} 20 420 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 150 420 0 0 {name=MSWITCH L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 390 0 0 {name=l37 lab=FOOT}
C {lab_pin.sym} 170 450 0 0 {name=l38 lab=STOP}
C {lab_pin.sym} 130 420 0 0 {name=l39 lab=CLK_D}
C {lab_pin.sym} 170 420 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 420 0 0 {name=MRUN L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 390 0 0 {name=l41 lab=STOP}
C {lab_pin.sym} 320 450 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 280 420 0 0 {name=l43 lab=RUN}
C {lab_pin.sym} 320 420 0 0 {name=l44 lab=VSS}
T {run switch: opens once Q holds the decision of the latch nodes,
so the tail never drags TAIL and the pair drains to VSS. The pair then
stays in weak inversion and lends no channel charge to a floating bound,
which would otherwise be pulled down by tens of mV until the next reset.} 300 480 0 0 0.2 0.2 {}
T {cascodes: lvt, gate on VDD, keep the pair drains
still while DRAIN_P and DRAIN_N fall, to cut kickback} 1000 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=MCASCODEP L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l45 lab=DRAIN_P}
C {lab_pin.sym} 1020 30 0 0 {name=l46 lab=PAIR_P}
C {lab_pin.sym} 980 0 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 1020 0 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1150 0 0 0 {name=MCASCODEN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1170 -30 0 0 {name=l49 lab=DRAIN_N}
C {lab_pin.sym} 1170 30 0 0 {name=l50 lab=PAIR_N}
C {lab_pin.sym} 1130 0 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 1170 0 0 0 {name=l52 lab=VSS}
T {latch: minimum size. lvt nfets start regenerating after a smaller
fall of the drains. The pfets stay standard Vt, since lvt pfets hold
both latch nodes up against the 150 nA tail at ff_hot.} 1000 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 200 0 0 {name=MLATCHNP L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l53 lab=LATCH_P}
C {lab_pin.sym} 1020 230 0 0 {name=l54 lab=DRAIN_P}
C {lab_pin.sym} 980 200 0 0 {name=l55 lab=LATCH_N}
C {lab_pin.sym} 1020 200 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1150 200 0 0 {name=MLATCHNN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1170 170 0 0 {name=l57 lab=LATCH_N}
C {lab_pin.sym} 1170 230 0 0 {name=l58 lab=DRAIN_N}
C {lab_pin.sym} 1130 200 0 0 {name=l59 lab=LATCH_P}
C {lab_pin.sym} 1170 200 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 200 0 0 {name=MLATCHPP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 1320 230 0 0 {name=l62 lab=LATCH_P}
C {lab_pin.sym} 1280 200 0 0 {name=l63 lab=LATCH_N}
C {lab_pin.sym} 1320 200 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1450 200 0 0 {name=MLATCHPN L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 170 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 1470 230 0 0 {name=l66 lab=LATCH_N}
C {lab_pin.sym} 1430 200 0 0 {name=l67 lab=LATCH_P}
C {lab_pin.sym} 1470 200 0 0 {name=l68 lab=VDD}
T {reset: minimum pfets, all six nodes to VDD while CLK_D is low.
Whichever node rises first dips the losing latch node for a moment
through the trip point of its inverter, so the reset waits for the
output latch to close. PAIR_P and PAIR_N are reset too: left to the
cascodes, the four INN fingers leak PAIR_N 0.1 V below PAIR_P in idle,
which gave the two comparators thresholds 13 mV apart.} 1000 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 350 0 0 {name=MRESETLP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 320 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 1020 380 0 0 {name=l70 lab=LATCH_P}
C {lab_pin.sym} 980 350 0 0 {name=l71 lab=CLK_D}
C {lab_pin.sym} 1020 350 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1150 350 0 0 {name=MRESETLN L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1170 320 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 1170 380 0 0 {name=l74 lab=LATCH_N}
C {lab_pin.sym} 1130 350 0 0 {name=l75 lab=CLK_D}
C {lab_pin.sym} 1170 350 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 350 0 0 {name=MRESETDP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 320 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 1320 380 0 0 {name=l78 lab=DRAIN_P}
C {lab_pin.sym} 1280 350 0 0 {name=l79 lab=CLK_D}
C {lab_pin.sym} 1320 350 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1450 350 0 0 {name=MRESETDN L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 320 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 1470 380 0 0 {name=l82 lab=DRAIN_N}
C {lab_pin.sym} 1430 350 0 0 {name=l83 lab=CLK_D}
C {lab_pin.sym} 1470 350 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 500 0 0 {name=MRESETPP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 470 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 1320 530 0 0 {name=l86 lab=PAIR_P}
C {lab_pin.sym} 1280 500 0 0 {name=l87 lab=CLK_D}
C {lab_pin.sym} 1320 500 0 0 {name=l88 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1450 500 0 0 {name=MRESETPN L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 470 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 1470 530 0 0 {name=l90 lab=PAIR_N}
C {lab_pin.sym} 1430 500 0 0 {name=l91 lab=CLK_D}
C {lab_pin.sym} 1470 500 0 0 {name=l92 lab=VDD}
T {clock: CLK itself opens and closes the output gates, and CLK_D runs the
reset and the tail about 1.5 ns later. The second inverter (L=1) drives
a 20 fF MIM unit for that delay, which is long against the time step
that a simulator takes over a clock edge too.} 1600 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MCLOCK1N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l93 lab=CLK_B}
C {lab_pin.sym} 1620 30 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 1580 0 0 0 {name=l95 lab=CLK}
C {lab_pin.sym} 1620 0 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1750 0 0 0 {name=MCLOCK1P L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 -30 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 1770 30 0 0 {name=l98 lab=CLK_B}
C {lab_pin.sym} 1730 0 0 0 {name=l99 lab=CLK}
C {lab_pin.sym} 1770 0 0 0 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1900 0 0 0 {name=MCLOCK2N L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 0 {name=l101 lab=CLK_D}
C {lab_pin.sym} 1920 30 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 1880 0 0 0 {name=l103 lab=CLK_B}
C {lab_pin.sym} 1920 0 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2050 0 0 0 {name=MCLOCK2P L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2070 -30 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 2070 30 0 0 {name=l106 lab=CLK_D}
C {lab_pin.sym} 2030 0 0 0 {name=l107 lab=CLK_B}
C {lab_pin.sym} 2070 0 0 0 {name=l108 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 0 0 0 {name=CDELAY model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 -30 0 0 {name=l109 lab=CLK_D}
C {lab_pin.sym} 2200 30 0 0 {name=l110 lab=VSS}
T {latch node inverters: identical and minimum size, and the only load on
LATCH_P and LATCH_N besides the latch itself, so both nodes carry the
same load whatever Q holds. Their trip point near 0.75 V stays below the
common-mode sag of both latch nodes before regeneration. A longer or hvt
pfet would lower that trip point at ss_cold, so the pfets stay minimum
and share a gated supply instead.} 1600 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MSETN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l111 lab=SET}
C {lab_pin.sym} 1620 230 0 0 {name=l112 lab=VSS}
C {lab_pin.sym} 1580 200 0 0 {name=l113 lab=LATCH_P}
C {lab_pin.sym} 1620 200 0 0 {name=l114 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1750 200 0 0 {name=MSETP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 170 0 0 {name=l115 lab=VDD_SWITCHED}
C {lab_pin.sym} 1770 230 0 0 {name=l116 lab=SET}
C {lab_pin.sym} 1730 200 0 0 {name=l117 lab=LATCH_P}
C {lab_pin.sym} 1770 200 0 0 {name=l118 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1900 200 0 0 {name=MCLEARN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 170 0 0 {name=l119 lab=CLEAR}
C {lab_pin.sym} 1920 230 0 0 {name=l120 lab=VSS}
C {lab_pin.sym} 1880 200 0 0 {name=l121 lab=LATCH_N}
C {lab_pin.sym} 1920 200 0 0 {name=l122 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2050 200 0 0 {name=MCLEARP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2070 170 0 0 {name=l123 lab=VDD_SWITCHED}
C {lab_pin.sym} 2070 230 0 0 {name=l124 lab=CLEAR}
C {lab_pin.sym} 2030 200 0 0 {name=l125 lab=LATCH_N}
C {lab_pin.sym} 2070 200 0 0 {name=l126 lab=VDD}
T {inverter supply: hvt, off while CLK is low, when both latch nodes are
at VDD and SET and CLEAR are held low by their nfets. Idle leakage of
each inverter falls from about 14.5 to 1.2 pA, and W=0.84 keeps the
trip point within 6 mV of a plain minimum inverter at ss_cold.} 2200 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2250 250 0 0 {name=MSUPPLY L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2270 220 0 0 {name=l239 lab=VDD}
C {lab_pin.sym} 2270 280 0 0 {name=l240 lab=VDD_SWITCHED}
C {lab_pin.sym} 2230 250 0 0 {name=l241 lab=CLK_B}
C {lab_pin.sym} 2270 250 0 0 {name=l242 lab=VDD}
T {output latch: NAND gates pass SET and CLEAR only while CLK is high,
and a NAND pair holds Q while CLK is low. Minimum size, except the hold
pfets at L=0.5: two of them are off in the NAND whose output is low, and
each leaks 0.4 pA there against 14.5 pA at L=0.15. They are driven full
swing, so Q still settles within a few ns at ss_cold. An hvt pfet at
L=0.15 leaks 2.3 pA, and the kit's hvt model is unsound at L=0.45 to 0.5.} 1600 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 350 0 0 {name=MGATESP1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 320 0 0 {name=l127 lab=VDD}
C {lab_pin.sym} 1620 380 0 0 {name=l128 lab=SET_B}
C {lab_pin.sym} 1580 350 0 0 {name=l129 lab=SET}
C {lab_pin.sym} 1620 350 0 0 {name=l130 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1750 350 0 0 {name=MGATESP2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 320 0 0 {name=l131 lab=VDD}
C {lab_pin.sym} 1770 380 0 0 {name=l132 lab=SET_B}
C {lab_pin.sym} 1730 350 0 0 {name=l133 lab=CLK}
C {lab_pin.sym} 1770 350 0 0 {name=l134 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1900 350 0 0 {name=MGATESN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 320 0 0 {name=l135 lab=SET_B}
C {lab_pin.sym} 1920 380 0 0 {name=l136 lab=GATE_S}
C {lab_pin.sym} 1880 350 0 0 {name=l137 lab=SET}
C {lab_pin.sym} 1920 350 0 0 {name=l138 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2050 350 0 0 {name=MGATESN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2070 320 0 0 {name=l139 lab=GATE_S}
C {lab_pin.sym} 2070 380 0 0 {name=l140 lab=VSS}
C {lab_pin.sym} 2030 350 0 0 {name=l141 lab=CLK}
C {lab_pin.sym} 2070 350 0 0 {name=l142 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 500 0 0 {name=MGATECP1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 470 0 0 {name=l143 lab=VDD}
C {lab_pin.sym} 1620 530 0 0 {name=l144 lab=CLEAR_B}
C {lab_pin.sym} 1580 500 0 0 {name=l145 lab=CLEAR}
C {lab_pin.sym} 1620 500 0 0 {name=l146 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1750 500 0 0 {name=MGATECP2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 470 0 0 {name=l147 lab=VDD}
C {lab_pin.sym} 1770 530 0 0 {name=l148 lab=CLEAR_B}
C {lab_pin.sym} 1730 500 0 0 {name=l149 lab=CLK}
C {lab_pin.sym} 1770 500 0 0 {name=l150 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1900 500 0 0 {name=MGATECN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 470 0 0 {name=l151 lab=CLEAR_B}
C {lab_pin.sym} 1920 530 0 0 {name=l152 lab=GATE_C}
C {lab_pin.sym} 1880 500 0 0 {name=l153 lab=CLEAR}
C {lab_pin.sym} 1920 500 0 0 {name=l154 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2050 500 0 0 {name=MGATECN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2070 470 0 0 {name=l155 lab=GATE_C}
C {lab_pin.sym} 2070 530 0 0 {name=l156 lab=VSS}
C {lab_pin.sym} 2030 500 0 0 {name=l157 lab=CLK}
C {lab_pin.sym} 2070 500 0 0 {name=l158 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 650 0 0 {name=MHOLDQP1 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 620 0 0 {name=l159 lab=VDD}
C {lab_pin.sym} 1620 680 0 0 {name=l160 lab=Q}
C {lab_pin.sym} 1580 650 0 0 {name=l161 lab=SET_B}
C {lab_pin.sym} 1620 650 0 0 {name=l162 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1750 650 0 0 {name=MHOLDQP2 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 620 0 0 {name=l163 lab=VDD}
C {lab_pin.sym} 1770 680 0 0 {name=l164 lab=Q}
C {lab_pin.sym} 1730 650 0 0 {name=l165 lab=Q_B}
C {lab_pin.sym} 1770 650 0 0 {name=l166 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1900 650 0 0 {name=MHOLDQN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 620 0 0 {name=l167 lab=Q}
C {lab_pin.sym} 1920 680 0 0 {name=l168 lab=STACK_Q}
C {lab_pin.sym} 1880 650 0 0 {name=l169 lab=SET_B}
C {lab_pin.sym} 1920 650 0 0 {name=l170 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2050 650 0 0 {name=MHOLDQN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2070 620 0 0 {name=l171 lab=STACK_Q}
C {lab_pin.sym} 2070 680 0 0 {name=l172 lab=VSS}
C {lab_pin.sym} 2030 650 0 0 {name=l173 lab=Q_B}
C {lab_pin.sym} 2070 650 0 0 {name=l174 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 800 0 0 {name=MHOLDBP1 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 770 0 0 {name=l175 lab=VDD}
C {lab_pin.sym} 1620 830 0 0 {name=l176 lab=Q_B}
C {lab_pin.sym} 1580 800 0 0 {name=l177 lab=CLEAR_B}
C {lab_pin.sym} 1620 800 0 0 {name=l178 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1750 800 0 0 {name=MHOLDBP2 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 770 0 0 {name=l179 lab=VDD}
C {lab_pin.sym} 1770 830 0 0 {name=l180 lab=Q_B}
C {lab_pin.sym} 1730 800 0 0 {name=l181 lab=Q}
C {lab_pin.sym} 1770 800 0 0 {name=l182 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1900 800 0 0 {name=MHOLDBN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 770 0 0 {name=l183 lab=Q_B}
C {lab_pin.sym} 1920 830 0 0 {name=l184 lab=STACK_Q_B}
C {lab_pin.sym} 1880 800 0 0 {name=l185 lab=CLEAR_B}
C {lab_pin.sym} 1920 800 0 0 {name=l186 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2050 800 0 0 {name=MHOLDBN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2070 770 0 0 {name=l187 lab=STACK_Q_B}
C {lab_pin.sym} 2070 830 0 0 {name=l188 lab=VSS}
C {lab_pin.sym} 2030 800 0 0 {name=l189 lab=Q}
C {lab_pin.sym} 2070 800 0 0 {name=l190 lab=VSS}
T {decision done: RUN falls once Q agrees with a single raised side, Q with
SET and CLEAR_B or Q_B with CLEAR and SET_B. While both latch nodes sag
together both SET_B and CLEAR_B are low, so the tail is never stopped
before the latch has regenerated. Minimum size, equal loads on both sides.} 1600 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 950 0 0 {name=MDONEP1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 920 0 0 {name=l191 lab=VDD}
C {lab_pin.sym} 1620 980 0 0 {name=l192 lab=DONE_X}
C {lab_pin.sym} 1580 950 0 0 {name=l193 lab=Q}
C {lab_pin.sym} 1620 950 0 0 {name=l194 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1750 950 0 0 {name=MDONEP2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 920 0 0 {name=l195 lab=VDD}
C {lab_pin.sym} 1770 980 0 0 {name=l196 lab=DONE_X}
C {lab_pin.sym} 1730 950 0 0 {name=l197 lab=SET}
C {lab_pin.sym} 1770 950 0 0 {name=l198 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1900 950 0 0 {name=MDONEP3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 920 0 0 {name=l199 lab=VDD}
C {lab_pin.sym} 1920 980 0 0 {name=l200 lab=DONE_X}
C {lab_pin.sym} 1880 950 0 0 {name=l201 lab=CLEAR_B}
C {lab_pin.sym} 1920 950 0 0 {name=l202 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2050 950 0 0 {name=MDONEP4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2070 920 0 0 {name=l203 lab=DONE_X}
C {lab_pin.sym} 2070 980 0 0 {name=l204 lab=RUN}
C {lab_pin.sym} 2030 950 0 0 {name=l205 lab=Q_B}
C {lab_pin.sym} 2070 950 0 0 {name=l206 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2200 950 0 0 {name=MDONEP5 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 920 0 0 {name=l207 lab=DONE_X}
C {lab_pin.sym} 2220 980 0 0 {name=l208 lab=RUN}
C {lab_pin.sym} 2180 950 0 0 {name=l209 lab=CLEAR}
C {lab_pin.sym} 2220 950 0 0 {name=l210 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2350 950 0 0 {name=MDONEP6 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2370 920 0 0 {name=l211 lab=DONE_X}
C {lab_pin.sym} 2370 980 0 0 {name=l212 lab=RUN}
C {lab_pin.sym} 2330 950 0 0 {name=l213 lab=SET_B}
C {lab_pin.sym} 2370 950 0 0 {name=l214 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1100 0 0 {name=MDONEN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1070 0 0 {name=l215 lab=RUN}
C {lab_pin.sym} 1620 1130 0 0 {name=l216 lab=DONE_S1}
C {lab_pin.sym} 1580 1100 0 0 {name=l217 lab=Q}
C {lab_pin.sym} 1620 1100 0 0 {name=l218 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1750 1100 0 0 {name=MDONEN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 1070 0 0 {name=l219 lab=DONE_S1}
C {lab_pin.sym} 1770 1130 0 0 {name=l220 lab=DONE_S2}
C {lab_pin.sym} 1730 1100 0 0 {name=l221 lab=SET}
C {lab_pin.sym} 1770 1100 0 0 {name=l222 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1100 0 0 {name=MDONEN3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 1070 0 0 {name=l223 lab=DONE_S2}
C {lab_pin.sym} 1920 1130 0 0 {name=l224 lab=VSS}
C {lab_pin.sym} 1880 1100 0 0 {name=l225 lab=CLEAR_B}
C {lab_pin.sym} 1920 1100 0 0 {name=l226 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2050 1100 0 0 {name=MDONEN4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2070 1070 0 0 {name=l227 lab=RUN}
C {lab_pin.sym} 2070 1130 0 0 {name=l228 lab=DONE_C1}
C {lab_pin.sym} 2030 1100 0 0 {name=l229 lab=Q_B}
C {lab_pin.sym} 2070 1100 0 0 {name=l230 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1100 0 0 {name=MDONEN5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1070 0 0 {name=l231 lab=DONE_C1}
C {lab_pin.sym} 2220 1130 0 0 {name=l232 lab=DONE_C2}
C {lab_pin.sym} 2180 1100 0 0 {name=l233 lab=CLEAR}
C {lab_pin.sym} 2220 1100 0 0 {name=l234 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2350 1100 0 0 {name=MDONEN6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2370 1070 0 0 {name=l235 lab=DONE_C2}
C {lab_pin.sym} 2370 1130 0 0 {name=l236 lab=VSS}
C {lab_pin.sym} 2330 1100 0 0 {name=l237 lab=SET_B}
C {lab_pin.sym} 2370 1100 0 0 {name=l238 lab=VSS}
