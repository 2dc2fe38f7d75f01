begzone whole cell with its controller, 30 fps, n_H = 1, n_C = 16

.include spice/begzone_pixel.spice
.include spice/photodiode.spice
.include spice/bias.spice

* bench levels
.param vmid=0.9 vrst=0.6
.param frame_time=33.3333333m burst_start=2u frames=68

* light for two photodiode levels at the read
* The dim level sits 300 mV above the bright one at the read. The photodiode's
* two MIM units are taken at the run's capacitor corner from the kit's own
* parameters, and one factor, fitted once at tt, covers the junction, the
* follower's gate and its gain of about 0.98.
.param unit_side=7 calibration=1.026
.param cpd={calibration*2*sw_cap_mim_ca*(unit_side+sw_cap_mim_dw*1e6)**2}
.param integration={frame_time}
.param pd_bright=0.2 pd_step=0.3
.param light_bright={(vrst-pd_bright)*cpd/integration}
.param light_dim={(vrst-pd_bright-pd_step)*cpd/integration}

* supplies and bench bias
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vrst_source vrst_source 0 {vrst}
rrst vrst_source vrst 1k
vmid_source vmid_source 0 {vmid}
rmid vmid_source vmid 1k
xbias vdd 0 vbp vbn bench_bias

* photodiode and light
xpd pd 0 photodiode
blight pd 0 i={light_bright}+({light_dim}-{light_bright})*v(dim)/{vdd}

* pixel
xpix vdd 0 pd vbp vbn vrst vmid pd_reset buffer_on sample compare update_max update_min hold q_max q_min begzone_pixel

* control drivers
xdrive1 pd_reset_in 0 0 vdrv vdrv pd_reset sky130_fd_sc_hd__buf_2
xdrive2 buffer_on_in 0 0 vdrv vdrv buffer_on sky130_fd_sc_hd__buf_2
xdrive3 sample_in 0 0 vdrv vdrv sample sky130_fd_sc_hd__buf_2
xdrive4 compare_in 0 0 vdrv vdrv compare sky130_fd_sc_hd__buf_2
xdrive5 update_max_in 0 0 vdrv vdrv update_max sky130_fd_sc_hd__buf_2
xdrive6 update_min_in 0 0 vdrv vdrv update_min sky130_fd_sc_hd__buf_2
xdrive7 hold_in 0 0 vdrv vdrv hold sky130_fd_sc_hd__buf_2

* flag receivers
xreceive1 q_max 0 0 vdrv vdrv q_max_in sky130_fd_sc_hd__buf_1
xreceive2 q_min 0 0 vdrv vdrv q_min_in sky130_fd_sc_hd__buf_1

* sensor timing
* LEARN and the light change between frames: learn 12, steady 20, step up
* and 12, learn 12, step down and 12.
vstart start 0 pwl(0 0 {burst_start} 0 {burst_start+1n} {vdd})
vreset reset_n 0 pwl(0 0 5u 0 5.01u {vdd})
vlearn learn 0 pwl(0 {vdd} {12.5*frame_time} {vdd} {12.5*frame_time+1u} 0
+ {44.5*frame_time} 0 {44.5*frame_time+1u} {vdd} {56.5*frame_time} {vdd} {56.5*frame_time+1u} 0)
vdim dim 0 pwl(0 0 {32*frame_time+16u} 0 {32*frame_time+17u} {vdd}
+ {56*frame_time+16u} {vdd} {56*frame_time+17u} 0)
vhot hot_speed 0 0
vcold1 cold_speed1 0 {vdd}
vcold0 cold_speed0 0 0
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1p t_rise=1n t_fall=1n)
asensor [start reset_n learn hot_speed hot_speed cold_speed1 cold_speed0 q_max_in q_min_in]
+ [d_start d_reset_n d_learn d_hot1 d_hot0 d_cold1 d_cold0 d_q_max d_q_min] to_digital

* frame and burst timing, all in events
* A NAND ring at half the frame time rises at every frame time plus 2 us, and
* each rise opens a 15 us burst of the 2 MHz clock, one cycle longer than the
* sequence. A periodic analog pulse would do the same, but ngspice drops some
* of its breakpoints at this period and a burst can then fall between two time
* points. A first burst at 2 us, with no FRAME, releases RESET_N.
.model frame_ring d_nand(rise_delay={frame_time/2} fall_delay={frame_time/2} input_load=1f)
.model burst_delay d_buffer(rise_delay=15u fall_delay=15u input_load=1f)
.model ring d_nand(rise_delay=250n fall_delay=250n input_load=1f)
.model invert d_inverter(rise_delay=1n fall_delay=1n input_load=1f)
.model gate d_and(rise_delay=1n fall_delay=1n input_load=1f)
.model either d_or(rise_delay=1n fall_delay=1n input_load=1f)
.model flop d_dff(clk_delay=1n set_delay=1n reset_delay=1n rise_delay=1n fall_delay=1n)
aframe_ring [d_start d_frame_clock] d_frame_clock frame_ring
aframe_late d_frame_clock d_frame_late burst_delay
aframe_early d_frame_late d_frame_early invert
aframe_burst [d_frame_clock d_frame_early] d_frame_burst gate
astart_late d_start d_start_late burst_delay
astart_early d_start_late d_start_early invert
astart_burst [d_start d_start_early] d_start_burst gate
aburst [d_frame_burst d_start_burst] d_burst either
aclock [d_burst d_clock] d_clock ring

* Put an analog time point on every clock edge. Icarus cannot step back, and
* without these points ngspice sometimes rejects a step that the controller
* has already run past, which desynchronises the two.
aclock_probe [d_clock] [clock_probe] to_analog
rclock_probe clock_probe 0 1meg

* FRAME: high from the first to the third falling edge of a frame burst, so
* the controller sees it at two rising edges; the stages clear between bursts
aclock_fall d_clock d_clock_fall invert
aburst_idle d_frame_burst d_burst_idle invert
astage1 d_frame_burst d_clock_fall NULL d_burst_idle d_stage1 d_stage1_b flop
astage2 d_stage1 d_clock_fall NULL d_burst_idle d_stage2 d_stage2_b flop
astage3 d_stage2 d_clock_fall NULL d_burst_idle d_stage3 d_stage3_b flop
aframe [d_stage1 d_stage3_b] d_frame gate

* controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/begzone_ctrl_cosim.vvp"]
acontroller [d_clock d_reset_n d_frame d_learn d_hot1 d_hot0 d_cold1 d_cold0 d_q_max d_q_min]
+ [d_pd_reset d_buffer_on d_sample d_compare d_update_max d_update_min d_hold d_busy d_overrun] controller
apulses [d_pd_reset d_buffer_on d_sample d_compare d_update_max d_update_min d_hold d_busy d_overrun]
+ [pd_reset_in buffer_on_in sample_in compare_in update_max_in update_min_in hold_in busy overrun] to_analog

* Bound the time step through each decision and the reset after it
* A 0.3 V swing at 20 MHz on a bench capacitor, under a tight truncation
* tolerance, runs while COMPARE is high and for about 200 ns after it falls.
* Without it the steps of a decision grew to the 250 ns between clock
* points, and at ff_hot a 40 mV difference raised a flag. At 5 MHz, under
* this bench's reltol of 1e-3, a difference 5 mV past the threshold still
* missed its flag once.
rcompare_tail compare compare_tail 1meg
ccompare_tail compare_tail 0 0.2p
bpace 0 pace i=max(v(compare),v(compare_tail))/{vdd}*0.3*2*pi*2e7*1p*sin(2*pi*2e7*time)
cpace pace 0 1p
rpace pace 0 1meg
.option trtol=1

* reltol 1e-3 moves the bounds by under 0.3 mV against 1e-4 over ten
* frames at tt, and cuts the run by 40 %; the figures here are frame counts.
.option reltol=1e-3
.tran 1u {frames*frame_time+burst_start+40u} 0 0.5m

.control
save v(xpix.vp) v(xpix.vmax) v(xpix.vmin) v(q_max) v(q_min) v(learn) v(dim) v(overrun) v(vdd) v(compare)
run

* tabulate each frame at its decision
* Levels are read as COMPARE starts to rise, before the comparator kicks
* back, and flags as COMPARE falls. Each read is tied to the edge itself,
* because a time written out with $& keeps only six digits.
let half = v(vdd)[0]/2
let edge = v(vdd)[0]/20
let number = 1
while number <= 68
  meas tran vp find v(xpix.vp) when v(compare)=$&edge rise=$&number
  meas tran vmax find v(xpix.vmax) when v(compare)=$&edge rise=$&number
  meas tran vmin find v(xpix.vmin) when v(compare)=$&edge rise=$&number
  meas tran sample find v(q_max) when v(compare)=$&half fall=$&number
  let qmax = 0
  if sample > half
    let qmax = 1
  end
  meas tran sample find v(q_min) when v(compare)=$&half fall=$&number
  let qmin = 0
  if sample > half
    let qmin = 1
  end
  meas tran sample find v(learn) when v(compare)=$&half fall=$&number
  let learn_now = 0
  if sample > half
    let learn_now = 1
  end
  meas tran sample find v(dim) when v(compare)=$&half fall=$&number
  let dim_now = 0
  if sample > half
    let dim_now = 1
  end
  echo "frame $&number learn $&learn_now dim $&dim_now vp $&vp vmax $&vmax vmin $&vmin qmax $&qmax qmin $&qmin"
  let number = number + 1
end
meas tran overrun_v max v(overrun)
let overrun_flag = 0
if overrun_v > half
  let overrun_flag = 1
end
echo "overrun $&overrun_flag"
.endc
.end
