v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Photodiode reset and pulsed source follower} -200 -300 0 0 0.5 0.5 {}
T {VP = V(PD) + VSG, follower on only while BUFFER_ON is high} -200 -260 0 0 0.3 0.3 {}
T {reset: minimum nfet, so its junction on PD
adds only 71 fA at 70 C to the dark drop.
When off, its gate sits below PD, so the
channel adds nothing.} -100 -180 0 0 0.2 0.2 {}
T {follower: lvt, W/L = 1, VSG 0.70 V at 0.8 uA and
0.72 V at 1 uA at ss, 0 C (plain pfet_01v8 gives 1.13 V
at this size and needs L = 0.15 to reach 0.74 V).
Own well on VP, so the gain stays near one.
W/L = 1 also keeps the window bottom at
0.52 V at ff, 70 C for the comparators.
lvt has no model below W = 0.42 or L = 0.35.} 140 -180 0 0 0.2 0.2 {}
T {current source: mirrors the bench reference,
same type, W and L. L = 2 holds the current
within 2 % over the VP window, and W = 4
keeps it saturated at the window top, 0.3 V
below VDD at ss, 0 C.} 420 20 0 0 0.2 0.2 {}
T {enable: on top, so its gate sees all of VDD.
L = 0.5 cuts the off leakage to 0.4 pA (tt)
against 15 pA at L = 0.15. The bench reference
sits under a copy of it.} 420 -180 0 0 0.2 0.2 {}
T {local inverter: minimum nfet, pfet at L = 0.5
for the same leakage reason} -100 200 0 0 0.2 0.2 {}
C {iopin.sym} -200 -220 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -200 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -180 0 0 {name=p3 lab=PD}
C {opin.sym} -200 -160 0 0 {name=p4 lab=VP}
C {ipin.sym} -200 -140 0 0 {name=p5 lab=VBP}
C {ipin.sym} -200 -120 0 0 {name=p6 lab=VRST}
C {ipin.sym} -200 -100 0 0 {name=p7 lab=PD_RESET}
C {ipin.sym} -200 -80 0 0 {name=p8 lab=BUFFER_ON}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=MRESET L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -90 0 0 {name=l1 lab=VRST}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=PD_RESET}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=PD}
C {lab_pin.sym} 20 -60 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -60 0 0 {name=MFOLLOW L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 -90 0 0 {name=l5 lab=VP}
C {lab_pin.sym} 220 -60 0 0 {name=l6 lab=PD}
C {lab_pin.sym} 260 -30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 260 -60 0 0 {name=l8 lab=VP}
C {sky130_fd_pr/pfet_01v8.sym} 500 80 0 0 {name=MSOURCE L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 50 0 0 {name=l9 lab=FEED}
C {lab_pin.sym} 480 80 0 0 {name=l10 lab=VBP}
C {lab_pin.sym} 520 110 0 0 {name=l11 lab=VP}
C {lab_pin.sym} 520 80 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 -60 0 0 {name=MENABLE L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -90 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 480 -60 0 0 {name=l14 lab=ENABLE_B}
C {lab_pin.sym} 520 -30 0 0 {name=l15 lab=FEED}
C {lab_pin.sym} 520 -60 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 120 0 0 {name=MINVERTP L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} -20 120 0 0 {name=l18 lab=BUFFER_ON}
C {lab_pin.sym} 20 150 0 0 {name=l19 lab=ENABLE_B}
C {lab_pin.sym} 20 120 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MINVERTN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l21 lab=ENABLE_B}
C {lab_pin.sym} -20 260 0 0 {name=l22 lab=BUFFER_ON}
C {lab_pin.sym} 20 290 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 20 260 0 0 {name=l24 lab=VSS}
