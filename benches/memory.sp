Update fraction, injection and held-bound leakage of one memory

.param level=0.95 vdiff=0.3 vmid={vdd/2}
.param frame_time=20u

* supplies
vpixel VDD 0 {vdd}
vdrive DRIVE 0 {vdd}
vmid_source VMID 0 {vmid}

* held bound at its level
* The source carries the bound's net junction current while it stands
* still, and charges the bound's capacitance on a 10 mV ramp. SAMPLE is
* high so that C1's plate is driven, which does not touch the bound.
vheld_sample HELD_SAMPLE 0 {vdd}
vheld_update HELD_UPDATE 0 0
vheld_hold HELD_HOLD 0 {vdd}
vheld_input HELD_INPUT 0 {level}
vheld HELD_BOUND 0 pwl(0 {level} 5u {level} 15u {level+0.01})
xheld VDD 0 HELD_INPUT HELD_SAMPLE HELD_UPDATE HELD_HOLD VMID HELD_BOUND sc_memory

* V_P through the follower's output resistance
* Frame 1 samples the bound's own level, frame 2 one vdiff above it.
vinput INPUT_SOURCE 0 pwl(0 {level} {2*frame_time-1u} {level} {2*frame_time-0.9u} {level+vdiff})
rinput INPUT_SOURCE VP 40k

* frame pulses from 20 us on
vsample sample_in 0 pulse(0 {vdd} {frame_time} 2n 2n 9.5u {frame_time})
vupdate update_in 0 pulse(0 {vdd} {frame_time+10.5u} 2n 2n 3u {frame_time})
vhold hold_in 0 pulse({vdd} 0 {frame_time} 2n 2n 14u {frame_time})
xdrive_sample sample_in 0 0 DRIVE DRIVE SAMPLE sky130_fd_sc_hd__buf_2
xdrive_update update_in 0 0 DRIVE DRIVE UPDATE sky130_fd_sc_hd__buf_2
xdrive_hold hold_in 0 0 DRIVE DRIVE HOLD sky130_fd_sc_hd__buf_2

* updating memory, its bound written to the level
xmemory VDD 0 VP SAMPLE UPDATE HOLD VMID BOUND sc_memory
.ic v(BOUND)={level} v(xmemory.top)={level}

.tran 5n {3*frame_time} 0 20n

.control
set num_threads=1

run

* leakage and capacitance of the held bound
* Current into the source's positive node is current that the memory pushes
* into a floating bound, so a positive current raises the bound.
meas tran held_current avg i(vheld) from=1u to=4u
meas tran ramp_current avg i(vheld) from=7u to=13u
let leak_fa = 1e15 * held_current
let bound_ff = 1e15 * (held_current - ramp_current) / 1e3
let drift_mv_per_s = 1000 * held_current / (bound_ff * 1e-15)

* two updates, at no difference and at vdiff
* The level sampled is read while SAMPLE is still high.
let change = vector(2)
let difference = vector(2)
let start = 20e-6
foreach frame 1 2
  meas tran sampled find v(VP) at=$&start+9.4e-6
  meas tran before find v(BOUND) at=$&start+10.4e-6
  meas tran after find v(BOUND) at=$&start+16e-6
  let change[$frame - 1] = after - before
  let difference[$frame - 1] = sampled - before
  let start = start + 20e-6
end
let alpha = (change[1] - change[0]) / (difference[1] - difference[0])
let injection_mv = 1000 * (change[0] - alpha * difference[0])
print alpha injection_mv leak_fa bound_ff drift_mv_per_s
.endc

.end
