Idle state of the comparator one frame after a decision, against its operating point

.temp 27
.option gmin=1e-16 reltol=1e-4

* supplies and the tail reference of the bench bias
vdd VDD 0 1.8
itail_reference VDD VBN 150n
xtail_reference VBN VBN 0 0 sky130_fd_pr__nfet_01v8 L=2 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* V_P through the follower's output resistance and C1, a bound on C2
* The bound's resistor holds its level for the operating point only.
vsample SAMPLED 0 1.0
rsample SAMPLED VP 40k
csample VP 0 400f
vbound BOUND_SOURCE 0 0.95
rbound BOUND_SOURCE BOUND 1e12
cbound BOUND 0 300f

* one decision, then the gap, then the probe just before the next decision
vclock CLOCK 0 pwl(0 0 1u 0 1.001u 1.8 2u 1.8 2.001u 0)
xdrive CLOCK 0 0 VDD VDD CLK sky130_fd_sc_hd__buf_2
xcomparator VDD 0 VP BOUND CLK VBN Q comparator

.control
set num_threads=1
op
echo "operating tail $&v(xcomparator.tail)"
echo "operating foot $&v(xcomparator.foot)"
echo "operating stop $&v(xcomparator.stop)"
echo "operating pair_n $&v(xcomparator.pair_n)"
tran 10n STOP_TIME 0 1m
let probe = length(time) - 1
let gap_tail = v(xcomparator.tail)[probe]
let gap_foot = v(xcomparator.foot)[probe]
let gap_stop = v(xcomparator.stop)[probe]
let gap_pair = v(xcomparator.pair_n)[probe]
meas tran low_tail min v(xcomparator.tail) from=1u to=2u
echo "decision tail $&low_tail"
echo "gap tail $&gap_tail"
echo "gap foot $&gap_foot"
echo "gap stop $&gap_stop"
echo "gap pair_n $&gap_pair"
.endc
.end
