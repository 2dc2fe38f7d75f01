begzone update fraction of both memories for one update

.include spice/begzone_pixel.spice
.include spice/bias.spice

* bench levels
* The bound is written over 15 frames at one photodiode level, then C1 samples
* a level vdiff away and one update follows.
.param vdiff=0.3 vmid=0.9
.param pd_bound={0.35-vdiff/2} pd_sample={0.35+vdiff/2}
.param frame_time=20u

* supplies and bench bias
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vbias vdd_bias 0 {vdd}
xbias vdd_bias 0 vbp vbn bench_bias
vmid_source vmid_source 0 {vmid}
rmid vmid_source vmid 1k

* photodiode levels set through the reset switch
vrst_source vrst_source 0 pwl(0 {pd_bound} {15*frame_time+9.5u} {pd_bound} {15*frame_time+9.6u} {pd_sample})
rrst vrst_source vrst 1k
xpd pd 0 photodiode
.include spice/photodiode.spice

* pixel
xpix vdd 0 pd vbp vbn vrst vmid pd_reset buffer_on sample compare update update hold q_max q_min begzone_pixel

* bench pulses, frames of 20 us from 20 us on
vpd_reset pd_reset_in 0 pulse(0 {vdd} 10u 2n 2n 1u {frame_time})
vbuffer_on buffer_on_in 0 pulse(0 {vdd} {frame_time} 2n 2n 10u {frame_time})
vsample sample_in 0 pulse(0 {vdd} {frame_time} 2n 2n 9.5u {frame_time})
vcompare compare_in 0 pulse(0 {vdd} {frame_time+8u} 2n 2n 1u {frame_time})
vupdate update_in 0 pulse(0 {vdd} {frame_time+10.5u} 2n 2n 3u {frame_time})
vhold hold_in 0 pulse({vdd} 0 {frame_time} 2n 2n 14u {frame_time})
xdrive1 pd_reset_in 0 0 vdrv vdrv pd_reset sky130_fd_sc_hd__buf_2
xdrive2 buffer_on_in 0 0 vdrv vdrv buffer_on sky130_fd_sc_hd__buf_2
xdrive3 sample_in 0 0 vdrv vdrv sample sky130_fd_sc_hd__buf_2
xdrive4 compare_in 0 0 vdrv vdrv compare sky130_fd_sc_hd__buf_2
xdrive5 update_in 0 0 vdrv vdrv update sky130_fd_sc_hd__buf_2
xdrive6 hold_in 0 0 vdrv vdrv hold sky130_fd_sc_hd__buf_2
xreceive1 q_max 0 0 vdrv vdrv q_max_out sky130_fd_sc_hd__buf_1
xreceive2 q_min 0 0 vdrv vdrv q_min_out sky130_fd_sc_hd__buf_1

.tran 5n {16*frame_time+20u} 0 20n

.control
save v(xpix.vp) v(xpix.vmax) v(xpix.vmin)
run

* update fraction at frame 16, injection at the settled frame 15
* The sampled level is read from V_P 0.1 us before SAMPLE falls, where C1
* follows it within its settling error, because C1's top plate is no net of
* the extracted pixel. Injection is referred to that level, so that injection
* over alpha is the bound's steady error against V_P. Once SAMPLE falls, C1
* also carries the outer half's channel charge, which the outer half takes
* back when it closes for the update.
meas tran top_16 find v(xpix.vp) at=329.4u
meas tran sampled_15 find v(xpix.vp) at=309.4u
foreach memory max min
  meas tran before_16 find v(xpix.v{$memory}) at=330.4u
  meas tran after_16 find v(xpix.v{$memory}) at=336u
  meas tran before_15 find v(xpix.v{$memory}) at=310.4u
  meas tran after_15 find v(xpix.v{$memory}) at=316u
  let alpha = (after_16 - before_16) / (top_16 - before_16)
  let vdiff_mv = 1000 * (top_16 - before_16)
  let injection_mv = 1000 * ((after_15 - before_15) - alpha * (sampled_15 - before_15))
  echo "memory $memory"
  print alpha vdiff_mv injection_mv
end
.endc
.end
