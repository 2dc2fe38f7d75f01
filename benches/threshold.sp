Set and release thresholds of both comparators of one sample

.include spice/bias.spice

* bench levels
* level is the bound that both comparators see. Each comparator gets its
* own V_P, so that the two searches run in the same frames.
.param level=0.95
.param frame_time=33.3333333m

* conditions as nodes, for the control section
vlevel BOUND_LEVEL 0 {level}
vdrive DRIVE 0 {vdd}

* supplies and bench bias
vpixel VDD 0 {vdd}
vsupply_bias BIAS_SUPPLY 0 {vdd}
xbias BIAS_SUPPLY 0 VBP VBN bench_bias

* V_P through the follower's output resistance onto C1
vinput_max INPUT_MAX_SOURCE 0 {level}
rinput_max INPUT_MAX_SOURCE INPUT_MAX 40k
cinput_max INPUT_MAX 0 400f
vinput_min INPUT_MIN_SOURCE 0 {level}
rinput_min INPUT_MIN_SOURCE INPUT_MIN 40k
cinput_min INPUT_MIN 0 400f

* bounds held on C2
* The 1 Gohm feed restores each bound within a frame after the kickback.
vbound BOUND_SOURCE 0 {level}
rbound_max BOUND_SOURCE BOUND_MAX 1g
cbound_max BOUND_MAX 0 300f
rbound_min BOUND_SOURCE BOUND_MIN 1g
cbound_min BOUND_MIN 0 300f

* compare pulse of a 30 fps frame
vcompare COMPARE_IN 0 pulse(0 {vdd} 9u 1n 1n 1u {frame_time})
xdrive_compare COMPARE_IN 0 0 DRIVE DRIVE COMPARE sky130_fd_sc_hd__buf_2

* Bound the time step through each decision and the reset after it
* A 0.3 V swing at 20 MHz on a bench capacitor, under a tight truncation
* tolerance, holds steps to about 1 ns (3 ns at most) from 8.9 to 10.3 us of
* each frame, and gives the thresholds of 50 MHz to the bisection's step.
* The window must cover the fall of COMPARE. A window that ended at 9.8 us
* left steps of up to 66 ns before that edge, across which the latches could
* settle on either side, and under mismatch at ff_hot that read as up to
* 20 mV of hysteresis.
.param pace=2e7
vwindow PACE_WINDOW 0 pulse(0 1 8.9u 10n 10n 1.4u {frame_time})
bpace 0 PACE i=v(PACE_WINDOW)*0.3*2*pi*pace*1p*sin(2*pi*pace*time)
cpace PACE 0 1p
rpace PACE 0 1meg
.option trtol=1

* comparators and the flag receivers
xcmax VDD 0 INPUT_MAX BOUND_MAX COMPARE VBN Q_MAX comparator
xcmin VDD 0 BOUND_MIN INPUT_MIN COMPARE VBN Q_MIN comparator
xreceive_max Q_MAX 0 0 DRIVE DRIVE FLAG_MAX sky130_fd_sc_hd__buf_1
xreceive_min Q_MIN 0 0 DRIVE DRIVE FLAG_MIN sky130_fd_sc_hd__buf_1

.tran 10n {40*frame_time} 0 1m
.save v(BOUND_LEVEL) v(DRIVE) v(FLAG_MAX) v(FLAG_MIN)

.control
set num_threads=1

* settle at the operating point, then read the conditions
let stop_time = 1e-6
stop when time > $&stop_time
run
delete all
let level = v(BOUND_LEVEL)[0]
let half = v(DRIVE)[0] / 2
let q_max = 0
let q_min = 0

* bisect four thresholds in the same frames
* Each comparator tests its set threshold after a frame that left its Q at
* 0 and its release threshold after a Q of 1, so its two searches
* interleave.
let steps = 7
let frame = 0
let searching = 1
foreach side max min
  let set_low_$side = 0.02
  let set_high_$side = 0.085
  let set_tests_$side = 0
  let release_low_$side = 0.02
  let release_high_$side = 0.085
  let release_tests_$side = 0
end
while searching > 0

  * choose and apply each comparator's next difference
  foreach side max min
    let test_$side = 0
    let difference_$side = 0.12
    if q_$side = 0
      if set_tests_$side < steps
        let test_$side = 1
        let difference_$side = (set_low_$side + set_high_$side) / 2
      end
    else
      let difference_$side = -0.03
      if release_tests_$side < steps
        let test_$side = 2
        let difference_$side = (release_low_$side + release_high_$side) / 2
      end
    end
  end
  let input_max = level + difference_max
  let input_min = level - difference_min
  alter vinput_max dc = $&input_max
  alter vinput_min dc = $&input_min

  * run the frame and read both flags after the decision
  let frame = frame + 1
  let stop_time = (frame + 0.5) * 33.3333333e-3
  stop when time > $&stop_time
  resume
  delete all
  let q_max = v(FLAG_MAX)[length(time) - 1] gt half
  let q_min = v(FLAG_MIN)[length(time) - 1] gt half

  * narrow the bracket of each test
  foreach side max min
    if test_$side = 1
      let set_tests_$side = set_tests_$side + 1
      if q_$side > 0
        let set_high_$side = difference_$side
      else
        let set_low_$side = difference_$side
      end
    end
    if test_$side = 2
      let release_tests_$side = release_tests_$side + 1
      if q_$side > 0
        let release_high_$side = difference_$side
      else
        let release_low_$side = difference_$side
      end
    end
  end

  * stop once all four are found
  let left = 4 * steps - set_tests_max - release_tests_max - set_tests_min - release_tests_min
  if left = 0
    let searching = 0
  end
  if frame > 38
    echo "threshold: the search ran out of frames"
    quit 1
  end
end

* report, failing on a threshold at the end of its range
let failed = 0
let lows = vector(4)
let highs = vector(4)
let lows[0] = set_low_max
let highs[0] = set_high_max
let lows[1] = release_low_max
let highs[1] = release_high_max
let lows[2] = set_low_min
let highs[2] = set_high_min
let lows[3] = release_low_min
let highs[3] = release_high_min
if vecmin(lows) < 0.021
  echo "threshold: a threshold below 20 mV"
  let failed = 1
end
if vecmax(highs) > 0.084
  echo "threshold: a threshold above 85 mV"
  let failed = 1
end
let set_max_mv = 500 * (set_low_max + set_high_max)
let release_max_mv = 500 * (release_low_max + release_high_max)
let set_min_mv = 500 * (set_low_min + set_high_min)
let release_min_mv = 500 * (release_low_min + release_high_min)
if failed > 0
  quit 1
end
echo "frames = $&frame"
print set_max_mv release_max_mv set_min_mv release_min_mv
.endc

.end
