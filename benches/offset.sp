Built-in threshold of the comparators

.include spice/begzone_pixel.spice
.include spice/photodiode.spice
.include spice/bias.spice

* row conditions
* direction 1 ramps VP up through VMAX (max comparator), -1 ramps it down
* through VMIN (min comparator). level is the photodiode level of the bounds.
.param direction=1
.param level=0.35
.param vmid={vdd/2}

* light for the ramp
* A short strong pulse moves VP about 20 mV past the bound, then VP creeps at
* about 0.5 mV per decision, so the threshold is interpolated to 0.25 mV.
.param ramp_start=30u
.param jump_time=4u
.param jump_light=1.1n
.param creep_light=110p
.param light_sign={-direction}

* direction as a node, for the control section
vdirection DIRECTION_LEVEL 0 {direction}

* supplies and bench bias
vpixel VDD 0 {vdd}
vdrive DRIVE 0 {vdd}
vsupply_bias BIAS_SUPPLY 0 {vdd}
vss VSS 0 0
vreset_level VRST 0 {level}
vmid_level VMID 0 {vmid}
xbias BIAS_SUPPLY VSS VBP bench_bias

* photodiode and light
xphotodiode PD VSS photodiode
ilight PD VSS pwl(0 0 {ramp_start} 0 {ramp_start+10n} {light_sign*jump_light}
+ {ramp_start+jump_time} {light_sign*jump_light} {ramp_start+jump_time+10n} {light_sign*creep_light})

* pulse sources, 5 ns edges
* Six SAMPLE and UPDATE pairs, 4 us apart, write both bounds to VP. COMPARE
* runs at 1 MHz from 16.5 us on, so the last three UPDATEs end 0.3 us after a
* compare, as in a frame. SAMPLE then stays high and HOLD low for the ramp,
* as during the compare of a frame, because HOLD with SAMPLE high would tie
* VP to VMID through the T-switch.
vreset_in RESET_IN 0 pwl(0 0 0.5u 0 0.505u {vdd} 1.5u {vdd} 1.505u 0)
von_in ON_IN 0 pwl(0 0 2u 0 2.005u {vdd})
vsample_in SAMPLE_IN 0 pwl(0 0
+ 2u 0 2.005u {vdd} 3.3u {vdd} 3.305u 0
+ 6u 0 6.005u {vdd} 7.3u {vdd} 7.305u 0
+ 10u 0 10.005u {vdd} 11.3u {vdd} 11.305u 0
+ 14u 0 14.005u {vdd} 15.3u {vdd} 15.305u 0
+ 18u 0 18.005u {vdd} 19.3u {vdd} 19.305u 0
+ 22u 0 22.005u {vdd} 23.3u {vdd} 23.305u 0
+ 26u 0 26.005u {vdd})
vupdate_in UPDATE_IN 0 pwl(0 0
+ 3.6u 0 3.605u {vdd} 5.3u {vdd} 5.305u 0
+ 7.6u 0 7.605u {vdd} 9.3u {vdd} 9.305u 0
+ 11.6u 0 11.605u {vdd} 13.3u {vdd} 13.305u 0
+ 15.6u 0 15.605u {vdd} 17.3u {vdd} 17.305u 0
+ 19.6u 0 19.605u {vdd} 21.3u {vdd} 21.305u 0
+ 23.6u 0 23.605u {vdd} 25.3u {vdd} 25.305u 0)
vhold_in HOLD_IN 0 pwl(0 {vdd} 1.9u {vdd} 1.905u 0)
vcompare_in COMPARE_IN 0 pulse(0 {vdd} 16.5u 5n 5n 0.495u 1u)

* drivers
xdrive_reset RESET_IN VSS VSS DRIVE DRIVE PD_RESET sky130_fd_sc_hd__buf_2
xdrive_on ON_IN VSS VSS DRIVE DRIVE BUFFER_ON sky130_fd_sc_hd__buf_2
xdrive_sample SAMPLE_IN VSS VSS DRIVE DRIVE SAMPLE sky130_fd_sc_hd__buf_2
xdrive_compare COMPARE_IN VSS VSS DRIVE DRIVE COMPARE sky130_fd_sc_hd__buf_2
xdrive_update_max UPDATE_IN VSS VSS DRIVE DRIVE UPDATE_MAX sky130_fd_sc_hd__buf_2
xdrive_update_min UPDATE_IN VSS VSS DRIVE DRIVE UPDATE_MIN sky130_fd_sc_hd__buf_2
xdrive_hold HOLD_IN VSS VSS DRIVE DRIVE HOLD sky130_fd_sc_hd__buf_2

* bounds start near VP, so that six updates leave a few mV
.ic v(xpixel.vmax)={level+0.6} v(xpixel.vmin)={level+0.6}

* pixel and the flag receivers
xpixel VDD VSS PD VBP VRST VMID PD_RESET BUFFER_ON SAMPLE COMPARE UPDATE_MAX UPDATE_MIN HOLD Q_MAX Q_MIN begzone_pixel
xreceive_max Q_MAX VSS VSS DRIVE DRIVE FLAG_MAX sky130_fd_sc_hd__buf_1
xreceive_min Q_MIN VSS VSS DRIVE DRIVE FLAG_MIN sky130_fd_sc_hd__buf_1

* Keep the step at 5 ns or less. At 20 ns and more a near-balanced latch at
* ff_hot can settle on the wrong side within one step.
.tran 10n 200u 0 5n
.save v(DIRECTION_LEVEL) v(DRIVE) v(xpixel.vp) v(xpixel.vmax) v(xpixel.vmin) v(FLAG_MAX) v(FLAG_MIN)

.control
set num_threads=1

* write the bounds, then run the ramp until a flag is still held 0.5 us later
* Q can rise for a moment while both latch nodes sag together, a few mV
* below the threshold, so every stop on a rising flag is checked once the
* output latch holds the decision.
stop when time > 30u
run
delete all
let up = v(DIRECTION_LEVEL)[0]
let held = 0
let checks = 0
while checks < 200
  if up > 0
    stop when v(FLAG_MAX) > 0.8
  else
    stop when v(FLAG_MIN) > 0.8
  end
  resume
  delete all
  let now = time[length(time) - 1]
  if now > 199e-6
    break
  end
  let check_time = now + 0.5e-6
  stop when time > $&check_time
  resume
  delete all
  if up > 0
    let held = v(FLAG_MAX)[length(time) - 1]
  else
    let held = v(FLAG_MIN)[length(time) - 1]
  end
  if held > 0.8
    let end_time = now + 1e-6
    stop when time > $&end_time
    resume
    delete all
    break
  end
  let checks = checks + 1
end

* pick the comparator under test
if up > 0
  let bound = v(xpixel.vmax)
  let flag = v(FLAG_MAX)
  let difference = v(xpixel.vp) - v(xpixel.vmax)
else
  let bound = v(xpixel.vmin)
  let flag = v(FLAG_MIN)
  let difference = v(xpixel.vmin) - v(xpixel.vp)
end

* bound level after writing, just before the edge of the ramp's first decision
meas tran bound_v find bound at=29.49u

* walk the decisions on a 10 ns grid
* Each difference is taken at its clock edge and each flag 0.95 us later,
* while the output latch holds it. A flag at the first decision after the
* jump means the threshold lies below the ramp, and the run gives no value.
let last = floor((time[length(time) - 1] - 1.45e-6) / 1e-6)
set last_decision = "$&last"
linearize bound flag difference v(DRIVE)
let half_supply = 0.5 * v(DRIVE)[0]
let step = 10e-9
let first_decision = 35
let last_decision = $last_decision
let decision = first_decision
let threshold_mv = -1
while decision <= last_decision
  let edge = floor((decision * 1e-6 + 0.5e-6) / step + 0.5)
  let sample = floor((decision * 1e-6 + 1.45e-6) / step + 0.5)
  let edge_difference = difference[edge]
  if flag[sample] > half_supply
    if decision > first_decision
      let threshold_mv = 500 * (edge_difference + previous_difference)
    else
      echo "offset: flagged at the first decision of the ramp, $&edge_difference V past the bound"
    end
    break
  end
  let previous_difference = edge_difference
  let decision = decision + 1
end

if threshold_mv < 0
  echo "offset: no threshold between decisions $&first_decision and $&last_decision"
else
  echo "threshold_mv = $&threshold_mv"
end
.endc

.end
