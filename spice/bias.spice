* Bench bias for the follower and the comparator tails

.param follower_current=0.8u

.subckt bench_bias VDD VSS VBP VBN

* mirror reference, same device and L as the current source in frontend
* The reference sits under an always-on copy of the enable switch, so that both
* sources see the same drop below VDD.
xswitch_copy REFERENCE_TOP VSS VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xreference VBP VBP REFERENCE_TOP VDD sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
ireference VBP VSS {follower_current}

* comparator tail reference, same device as the tail
xtail_reference VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
itail_reference VDD VBN 150n

.ends bench_bias
