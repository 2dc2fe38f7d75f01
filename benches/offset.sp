Built-in threshold, hysteresis and decision time of the comparators

.include spice/begzone_pixel.spice
.include spice/photodiode.spice
.include spice/bias.spice

* row conditions
* direction 1 tests the max comparator with VP above VMAX, -1 the min
* comparator with VP below VMIN. level is the photodiode level at which both
* bounds are written.
.param direction=1
.param level=0.35
.param vmid={vdd/2}

* bench frames
* Each frame idles as long as a 30 fps frame, so that every decision starts
* from the state that the comparator reaches in the sensor.
.param frame_time=33.3333333m start_time=1u write_frames=4

* conditions as nodes, for the control section
vdirection DIRECTION_LEVEL 0 {direction}
vlevel BOUND_LEVEL 0 {level}
vframe FRAME_PERIOD 0 {frame_time}
vstart_time FIRST_FRAME 0 {start_time}
vwrite_count WRITE_FRAMES 0 {write_frames}

* supplies and bench bias
vpixel VDD 0 {vdd}
vdrive DRIVE 0 {vdd}
vsupply_bias BIAS_SUPPLY 0 {vdd}
vss VSS 0 0
vreset_level VRST 0 {level}
vmid_level VMID 0 {vmid}
xbias BIAS_SUPPLY VSS VBP VBN bench_bias

* dark photodiode, set through the reset switch at the start of each frame
xphotodiode PD VSS photodiode

* frame clock
* A NAND ring at half the frame time rises once a frame, and delayed copies
* of it make the pulses. Frame k starts at start_time + k frame_time.
vstart START 0 pwl(0 0 {start_time} 0 {start_time+1n} {vdd})
vwrite WRITE 0 pwl(0 {vdd} {start_time+(write_frames+0.5)*frame_time} {vdd}
+ {start_time+(write_frames+0.5)*frame_time+1n} 0)
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1p t_rise=1n t_fall=1n)
.model frame_ring d_nand(rise_delay={frame_time/2} fall_delay={frame_time/2} input_load=1f)
.model both d_and(rise_delay=1n fall_delay=1n input_load=1f)
.model not_both d_nand(rise_delay=1n fall_delay=1n input_load=1f)
.model to_window dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1p t_rise=10n t_fall=10n)
.model late_8u9 d_buffer(rise_delay=8.9u fall_delay=8.9u input_load=1f)
.model late_10u6 d_buffer(rise_delay=10.6u fall_delay=10.6u input_load=1f)
.model late_1u d_buffer(rise_delay=1u fall_delay=1u input_load=1f)
.model late_9u d_buffer(rise_delay=9u fall_delay=9u input_load=1f)
.model late_10u d_buffer(rise_delay=10u fall_delay=10u input_load=1f)
.model late_10u5 d_buffer(rise_delay=10.5u fall_delay=10.5u input_load=1f)
.model late_11u d_buffer(rise_delay=11u fall_delay=11u input_load=1f)
.model late_11u5 d_buffer(rise_delay=11.5u fall_delay=11.5u input_load=1f)
.model late_14u5 d_buffer(rise_delay=14.5u fall_delay=14.5u input_load=1f)
.model late_15u d_buffer(rise_delay=15u fall_delay=15u input_load=1f)
astart [START WRITE] [d_start d_write] to_digital
aframe [d_start d_frame] d_frame frame_ring
adelay1 d_frame d_at_1u late_1u
adelay2 d_frame d_at_9u late_9u
adelay3 d_frame d_at_10u late_10u
adelay4 d_frame d_at_10u5 late_10u5
adelay5 d_frame d_at_11u late_11u
adelay6 d_frame d_at_11u5 late_11u5
adelay7 d_frame d_at_14u5 late_14u5
adelay8 d_frame d_at_15u late_15u
adelay9 d_frame d_at_8u9 late_8u9
adelay10 d_frame d_at_10u6 late_10u6

* frame pulses
* PD is reset to the test level first, then the sequence of a sensor frame
* follows 1 us later: buffer and sample on, compare at 8 us, sample off,
* buffer off, and in the writing frames one update.
apd_reset [d_frame ~d_at_1u] d_pd_reset both
abuffer_on [d_at_1u ~d_at_11u] d_buffer_on both
asample [d_at_1u ~d_at_10u5] d_sample both
acompare [d_at_9u ~d_at_10u] d_compare both
aupdate_window [d_at_11u5 ~d_at_14u5] d_update_window both
aupdate [d_update_window d_write] d_update both
ahold [d_at_1u ~d_at_15u] d_hold not_both
apulses [d_pd_reset d_buffer_on d_sample d_compare d_update d_hold]
+ [pd_reset_in buffer_on_in sample_in compare_in update_in hold_in] to_analog

* Bound the time step through each decision and the reset after it
* A 0.3 V swing at the pace frequency on a bench capacitor, under a tight
* truncation tolerance, bounds the steps from 8.9 to 10.6 us of the search
* frames. Without it steps of 25 ns in the slow part of a decision moved
* thresholds by up to 4 mV. XSPICE events every few ns did the same job but
* upset the latch's Newton solution.
.param pace=5e6
awindow [d_at_8u9 ~d_at_10u6 ~d_write] d_window both
awindow_out [d_window] [pace_window] to_window
bpace 0 PACE i=v(pace_window)*0.3*2*pi*pace*1p*sin(2*pi*pace*time)
cpace PACE 0 1p
rpace PACE 0 1meg
.option trtol=1

* drivers
xdrive_reset pd_reset_in VSS VSS DRIVE DRIVE PD_RESET sky130_fd_sc_hd__buf_2
xdrive_on buffer_on_in VSS VSS DRIVE DRIVE BUFFER_ON sky130_fd_sc_hd__buf_2
xdrive_sample sample_in VSS VSS DRIVE DRIVE SAMPLE sky130_fd_sc_hd__buf_2
xdrive_compare compare_in VSS VSS DRIVE DRIVE COMPARE sky130_fd_sc_hd__buf_2
xdrive_update_max update_in VSS VSS DRIVE DRIVE UPDATE_MAX sky130_fd_sc_hd__buf_2
xdrive_update_min update_in VSS VSS DRIVE DRIVE UPDATE_MIN sky130_fd_sc_hd__buf_2
xdrive_hold hold_in VSS VSS DRIVE DRIVE HOLD sky130_fd_sc_hd__buf_2

* bounds start near VP, so that the writing frames leave a few mV
.ic v(xpixel.vmax)={level+0.6} v(xpixel.vmin)={level+0.6}

* pixel and the flag receivers
xpixel VDD VSS PD VBP VBN VRST VMID PD_RESET BUFFER_ON SAMPLE COMPARE UPDATE_MAX UPDATE_MIN HOLD Q_MAX Q_MIN begzone_pixel
xreceive_max Q_MAX VSS VSS DRIVE DRIVE FLAG_MAX sky130_fd_sc_hd__buf_1
xreceive_min Q_MIN VSS VSS DRIVE DRIVE FLAG_MIN sky130_fd_sc_hd__buf_1

.tran 10n {start_time+48*frame_time} 0 1m
.save v(DIRECTION_LEVEL) v(BOUND_LEVEL) v(FRAME_PERIOD) v(FIRST_FRAME) v(WRITE_FRAMES) v(DRIVE)
+ v(xpixel.vp) v(xpixel.vmax) v(xpixel.vmin) v(COMPARE) v(Q_MAX) v(Q_MIN) v(FLAG_MAX) v(FLAG_MIN)

.control
set num_threads=1

* write the bounds, then read the conditions
let stop_time = 0.5e-3
stop when time > $&stop_time
run
delete all
let up = v(DIRECTION_LEVEL)[0]
let level = v(BOUND_LEVEL)[0]
let frame_time = v(FRAME_PERIOD)[0]
let start_time = v(FIRST_FRAME)[0]
let frame = v(WRITE_FRAMES)[0]
let supply = v(DRIVE)[0]
let stop_time = start_time + (frame + 0.5) * frame_time
stop when time > $&stop_time
resume
delete all
if up > 0
  let q_last = v(FLAG_MAX)[length(time) - 1]
else
  let q_last = v(FLAG_MIN)[length(time) - 1]
end
let q_last = q_last gt supply / 2

* difference left by the writing frames
* Test levels are set from it, so that each frame's difference at the
* compare edge lands near its target whatever the bounds were written to.
* The bound is read where the writing run stops, after the last update,
* because at the last compare edge it had yet to move by that update.
let edge = supply / 20
meas tran input_now find v(xpixel.vp) when v(COMPARE)=$&edge rise=LAST
if up > 0
  let residual = input_now - v(xpixel.vmax)[length(time) - 1]
else
  let residual = v(xpixel.vmin)[length(time) - 1] - input_now
end

* search both thresholds, each from its own prior state of Q
* A frame that leaves Q at 0 is followed by a test of the set threshold, one
* that leaves Q at 1 by a test of the release threshold, so the two
* bisections interleave with few presets. Once a bisection is done, one
* decision 5 mV past its threshold is timed. A frame that only brings Q to
* the state that a test needs is a preset. A bisection ends once its
* bracket is narrower than the resolution, or after ten tests.
let resolution = 0.25e-3
let steps = 10
let set_done = 0
let release_done = 0
let set_tests = 0
let set_misses = 0
let set_low = 0.025
let set_high = 0.08
let set_low_seen = 0
let set_high_seen = 0
let release_tests = 0
let release_misses = 0
let release_low = 0.025
let release_high = 0.08
let release_low_seen = 0
let release_high_seen = 0
let set_target = 0
let release_target = 0
let set_mv = 0
let release_mv = 0
let set_ns = 0
let release_ns = 0
let set_timed = 0
let release_timed = 0
let bound_v = 0
let failed = 0
let retries = 0
let trim = 0
let drift = 0
let search_start = frame
let half = supply / 2
let rising = 0.9 * supply
let falling = 0.1 * supply
let searching = 1
while searching > 0

  * pick the test that the present state of Q allows
  let kind = 0
  if q_last = 0
    if set_done = 0
      let kind = 1
      let difference = (set_low + set_high) / 2
    else
      if set_timed = 0
        let kind = 3
        let difference = set_target + 0.005
      end
    end
  else
    if release_done = 0
      let kind = 2
      let difference = (release_low + release_high) / 2
    else
      if release_timed = 0
        let kind = 4
        let difference = release_target - 0.005
      end
    end
  end
  if kind = 0
    let difference = 0.12
    if q_last > 0
      let difference = -0.03
    end
  end

  * set the photodiode level of the next frame, then run the frame
  let pd_level = level + up * (difference - residual - trim)
  alter vreset_level dc = $&pd_level
  let frame = frame + 1
  let stop_time = start_time + (frame + 0.5) * frame_time
  stop when time > $&stop_time
  resume
  delete all

  * read the flag and the difference at the compare edge
  meas tran input_now find v(xpixel.vp) when v(COMPARE)=$&edge rise=LAST
  if up > 0
    let q_now = v(FLAG_MAX)[length(time) - 1] gt half
    meas tran bound_now find v(xpixel.vmax) when v(COMPARE)=$&edge rise=LAST
    let measured = input_now - bound_now
  else
    let q_now = v(FLAG_MIN)[length(time) - 1] gt half
    meas tran bound_now find v(xpixel.vmin) when v(COMPARE)=$&edge rise=LAST
    let measured = bound_now - input_now
  end
  let measured_mv = 1000 * measured
  let target_mv = 1000 * difference
  echo "frame $&frame test $&kind target_mv $&target_mv difference_mv $&measured_mv q $&q_now"

  * Each test frame corrects the next frame's level by how far this one
  * missed its target, since the follower's gain is not quite one, and
  * every frame adds the bound's drift over one frame, averaged since the
  * first search frame. Without the drift each test landed about one
  * frame's drift short. A bisection narrows only on a test that lands
  * inside its bracket. Once the bracket is narrower than the landing error
  * a test can keep missing it, so a second miss in a row counts as a test
  * that leaves the bracket as it is.
  if frame = search_start + 1
    let drift_origin = bound_now
  else
    let drift = (bound_now - drift_origin) / (frame - search_start - 1)
  end
  if kind > 0
    let trim = trim + measured - difference
  end
  let trim = trim - up * drift

  * narrow the set threshold
  let inside = (measured gt set_low) * (measured lt set_high)
  if kind = 1
    if inside > 0
      let set_tests = set_tests + 1
      let set_misses = 0
      if q_now > 0
        let set_high = measured
        let set_high_seen = 1
      else
        let set_low = measured
        let set_low_seen = 1
      end
    else
      let set_misses = set_misses + 1
      if set_misses > 1
        let set_tests = set_tests + 1
        let set_misses = 0
      end
    end
    if set_high - set_low < resolution
      let set_done = 1
    end
    if set_tests = steps
      let set_done = 1
    end
    if set_done > 0
      if set_low_seen * set_high_seen = 0
        echo "offset: no set threshold between 25 and 80 mV"
        let failed = 1
      end
      let set_target = (set_low + set_high) / 2
      let set_mv = 1000 * set_target
      let bound_v = bound_now
    end
  end

  * narrow the release threshold
  let inside = (measured gt release_low) * (measured lt release_high)
  if kind = 2
    if inside > 0
      let release_tests = release_tests + 1
      let release_misses = 0
      if q_now > 0
        let release_high = measured
        let release_high_seen = 1
      else
        let release_low = measured
        let release_low_seen = 1
      end
    else
      let release_misses = release_misses + 1
      if release_misses > 1
        let release_tests = release_tests + 1
        let release_misses = 0
      end
    end
    if release_high - release_low < resolution
      let release_done = 1
    end
    if release_tests = steps
      let release_done = 1
    end
    if release_done > 0
      if release_low_seen * release_high_seen = 0
        echo "offset: no release threshold between 25 and 80 mV"
        let failed = 1
      end
      let release_target = (release_low + release_high) / 2
      let release_mv = 1000 * release_target
    end
  end

  * time a decision 5 mV past a threshold
  * A frame that lands over 1 mV from 5 mV past the threshold, or that does
  * not flip Q, is repeated up to three times before the bench gives up.
  if kind > 2
    let prior = kind - 3
    let intended_mv = set_mv + 5
    if kind = 4
      let intended_mv = release_mv - 5
    end
    let timed = 1
    if q_now = prior
      let timed = 0
    end
    if abs(measured_mv - intended_mv) > 1
      let timed = 0
    end
    if timed = 0
      if retries < 3
        let retries = retries + 1
      else
        echo "offset: no decision 5 mV past the threshold in test $&kind after three retries"
        let failed = 1
      end
    else
      if kind = 3
        if up > 0
          meas tran set_delay trig v(COMPARE) val=$&half rise=LAST targ v(Q_MAX) val=$&rising rise=LAST
        else
          meas tran set_delay trig v(COMPARE) val=$&half rise=LAST targ v(Q_MIN) val=$&rising rise=LAST
        end
        let set_ns = 1e9 * set_delay
        let set_timed = 1
      else
        if up > 0
          meas tran release_delay trig v(COMPARE) val=$&half rise=LAST targ v(Q_MAX) val=$&falling fall=LAST
        else
          meas tran release_delay trig v(COMPARE) val=$&half rise=LAST targ v(Q_MIN) val=$&falling fall=LAST
        end
        let release_ns = 1e9 * release_delay
        let release_timed = 1
      end
      let retries = 0
    end
  end

  * stop once both thresholds are found and timed
  let q_last = q_now
  if set_timed * release_timed > 0
    let searching = 0
  end
  if failed > 0
    let searching = 0
  end
  if frame > 45
    echo "offset: the search ran out of frames"
    let failed = 1
    let searching = 0
  end
end

* report
if failed = 0
  let threshold_mv = set_mv
  if abs(release_mv - 50) > abs(set_mv - 50)
    let threshold_mv = release_mv
  end
  let hysteresis_mv = abs(set_mv - release_mv)
  let decision_ns = set_ns
  if release_ns > set_ns
    let decision_ns = release_ns
  end
  echo "bound_v = $&bound_v"
  echo "set_mv = $&set_mv"
  echo "release_mv = $&release_mv"
  echo "threshold_mv = $&threshold_mv"
  echo "hysteresis_mv = $&hysteresis_mv"
  echo "set_ns = $&set_ns"
  echo "release_ns = $&release_ns"
  echo "decision_ns = $&decision_ns"
end
.endc

.end
