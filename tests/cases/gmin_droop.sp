gmin known answer: one MIM unit held by one nfet_01v8 at 70 C

.temp 70
.option reltol=1e-6 abstol=1e-19 gmin=GMIN

* held node on the switch's source junction alone
* The set side stays at 1.2 V, so the channel is reverse biased and carries nothing.
vset set 0 1.2
xswitch set gate held 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vgate gate 0 pwl(0 1.8 0.9m 1.8 0.901m 0)
xunit held 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

.tran 10u 101m 0 100u
.control
run
meas tran droop_mv find v(held) at=1m
meas tran end_v find v(held) at=101m
let droop = (droop_mv - end_v) * 1000
echo "droop $&droop"
.endc
.end
