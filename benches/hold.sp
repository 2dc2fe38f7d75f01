begzone bound drift over a 1.1 s hold at 15 fps

.include spice/begzone_pixel.spice
.include spice/bias.spice
.include spice/photodiode.spice

* bench levels
* VMAX is written near the top of the window and VMIN near the bottom, in
* 30 fast frames, before the hold frames start at 1 ms.
.param vmid=0.9 pd_top=0.55 pd_bottom=0.15 vrst=0.6
.param write_time=20u hold_start=1m hold_frame={1/15} hold_time=1.1

* supplies and bench bias
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vbias vdd_bias 0 {vdd}
xbias vdd_bias 0 vbp vbn bench_bias
vmid_source vmid_source 0 {vmid}
rmid vmid_source vmid 1k
vrst_source vrst_source 0 pwl(0 {pd_top} {15*write_time+9.5u} {pd_top} {15*write_time+9.6u} {pd_bottom}
+ {30*write_time+9.5u} {pd_bottom} {30*write_time+9.6u} {vrst})
rrst vrst_source vrst 1k

* pixel in the dark
xpd pd 0 photodiode
xpix vdd 0 pd vbp vbn vrst vmid pd_reset buffer_on sample compare update_max update_min hold q_max q_min begzone_pixel

* write frames, then hold frames with no update
vpd_reset_write pd_reset_write 0 pulse(0 {vdd} 10u 2n 2n 1u {write_time} 31)
vpd_reset_hold pd_reset_in pd_reset_write pulse(0 {vdd} {hold_start+10u} 2n 2n 1u {hold_frame})
vbuffer_on_write buffer_on_write 0 pulse(0 {vdd} {write_time} 2n 2n 10u {write_time} 30)
vbuffer_on_hold buffer_on_in buffer_on_write pulse(0 {vdd} {hold_start} 2n 2n 10u {hold_frame})
vsample_write sample_write 0 pulse(0 {vdd} {write_time} 2n 2n 9.5u {write_time} 30)
vsample_hold sample_in sample_write pulse(0 {vdd} {hold_start} 2n 2n 9.5u {hold_frame})
vcompare_write compare_write 0 pulse(0 {vdd} {write_time+8u} 2n 2n 1u {write_time} 30)
vcompare_hold compare_in compare_write pulse(0 {vdd} {hold_start+8u} 2n 2n 1u {hold_frame})
vhold_write hold_write 0 pulse({vdd} 0 {write_time} 2n 2n 14u {write_time} 30)
vhold_hold hold_in hold_write pulse(0 {-vdd} {hold_start} 2n 2n 14u {hold_frame})
vupdate_max update_max_in 0 pulse(0 {vdd} {write_time+10.5u} 2n 2n 3u {write_time} 15)
vupdate_min update_min_in 0 pulse(0 {vdd} {16*write_time+10.5u} 2n 2n 3u {write_time} 15)
xdrive1 pd_reset_in 0 0 vdrv vdrv pd_reset sky130_fd_sc_hd__buf_2
xdrive2 buffer_on_in 0 0 vdrv vdrv buffer_on sky130_fd_sc_hd__buf_2
xdrive3 sample_in 0 0 vdrv vdrv sample sky130_fd_sc_hd__buf_2
xdrive4 compare_in 0 0 vdrv vdrv compare sky130_fd_sc_hd__buf_2
xdrive5 update_max_in 0 0 vdrv vdrv update_max sky130_fd_sc_hd__buf_2
xdrive6 update_min_in 0 0 vdrv vdrv update_min sky130_fd_sc_hd__buf_2
xdrive7 hold_in 0 0 vdrv vdrv hold sky130_fd_sc_hd__buf_2
xreceive1 q_max 0 0 vdrv vdrv q_max_out sky130_fd_sc_hd__buf_1
xreceive2 q_min 0 0 vdrv vdrv q_min_out sky130_fd_sc_hd__buf_1

* replicas of the inner switch's two BOUND junctions, biased like each bound
* The drawn memory is simulated from its extraction, whose devices carry no
* schematic names, so the junction currents are read from copies of the
* schematic's inner switch (same W, L, area and perimeter) whose drain
* follows the bound and whose source sits at VMID, as MID does in a hold.
bcopy_max copy_max 0 v=v(xpix.vmax)
bcopy_min copy_min 0 v=v(xpix.vmin)
xnplus_max copy_max 0 vmid 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
xpplus_max copy_max vdd vmid vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.42 nf=1 ad=0.1995 pd=1.79 as=0.1218 ps=1.42
xnplus_min copy_min 0 vmid 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42
xpplus_min copy_min vdd vmid vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.42 nf=1 ad=0.1995 pd=1.79 as=0.1218 ps=1.42

* small-signal probes for the bound capacitance, open in the transient
iprobe_max 0 xpix.vmax dc 0 ac 1
iprobe_min 0 xpix.vmin dc 0 ac 1

.tran 1u {hold_start-100u+hold_time+10u} 0 2m

.control
save v(xpix.vmax) v(xpix.vmin) v(sample) v(vdd)
+ @m.xnplus_max.msky130_fd_pr__nfet_g5v0d10v5[ibd] @m.xpplus_max.msky130_fd_pr__pfet_01v8_lvt[ibd]
+ @m.xnplus_min.msky130_fd_pr__nfet_g5v0d10v5[ibd] @m.xpplus_min.msky130_fd_pr__pfet_01v8_lvt[ibd]
run
let start = 0.9e-3
let finish = start + 1.1

* count the hold frames, since a periodic pulse can lose a breakpoint
meas tran sample_area integ v(sample) from=$&start to=$&finish
let hold_frames = sample_area / (v(vdd)[0] * 9.5e-6)
print hold_frames

* bound capacitance from a small-signal run after the hold
* The spread is a 10 % rise or fall of one junction's current at a time.
op
ac lin 1 1meg 1meg
let cap_max = 1 / (2 * pi * 1e6 * abs(v(xpix.vmax)))
let cap_min = 1 / (2 * pi * 1e6 * abs(v(xpix.vmin)))
setplot tran1

* print both bounds every 50 ms of the hold, for the datasheet's drift plot
let trace_time = start
while trace_time < finish + 1e-3
  meas tran trace_max find v(xpix.vmax) at=$&trace_time
  meas tran trace_min find v(xpix.vmin) at=$&trace_time
  echo "hold_trace $&trace_time $&trace_max $&trace_min"
  let trace_time = trace_time + 0.05
end

* drift and junction currents of VMAX, then VMIN
* The n+ drain pulls its bound down and the p+ drain pushes it up.
foreach memory max min
  meas tran level_start find v(xpix.v{$memory}) at=$&start
  meas tran level_end find v(xpix.v{$memory}) at=$&finish
  meas tran nplus avg @m.xnplus_{$memory}.msky130_fd_pr__nfet_g5v0d10v5[ibd] from=10m to=$&finish
  meas tran pplus avg @m.xpplus_{$memory}.msky130_fd_pr__pfet_01v8_lvt[ibd] from=10m to=$&finish
  let change = level_end - level_start
  let cap = ac1.cap_{$memory}
  let drift_mv = 1000 * abs(change)
  let leak_fa = 1e15 * (abs(pplus) - abs(nplus))
  let nplus_fa = 1e15 * abs(nplus)
  let pplus_fa = 1e15 * abs(pplus)
  let bound_ff = 1e15 * cap
  let larger = abs(nplus)
  if abs(pplus) > larger
    let larger = abs(pplus)
  end
  let spread_mv = 1000 * (abs(change) + 0.1 * larger * 1.1 / cap)
  echo "bound v$memory at $&level_start V"
  print drift_mv leak_fa nplus_fa pplus_fa bound_ff spread_mv
end
.endc
.end
