C1 settling and follower current of the frontend

.include spice/begzone_pixel.spice
.include spice/photodiode.spice
.include spice/bias.spice

.param span=0.5
.param vrst=0.6
.param vmid={vdd/2}

* light per pulse
* The control section scales it once from a trial run, starting from this value.
.param light=20.5n
.param light_first={span > 0 ? light : 0}
.param light_second={span < 0 ? light : 0}

* span as a node, for the control section
vspan SPAN_LEVEL 0 {span}

* supplies and bench bias
vpixel VDD 0 {vdd}
vdrive DRIVE 0 {vdd}
vsupply_bias BIAS_SUPPLY 0 {vdd}
vss VSS 0 0
vreset_level VRST 0 {vrst}
vmid_level VMID 0 {vmid}
xbias BIAS_SUPPLY VSS VBP VBN bench_bias

* photodiode and light
xphotodiode PD VSS photodiode
ilight PD VSS pwl(0 0 2u 0 2.01u {light_first} 7u {light_first} 7.01u 0
+ 22u 0 22.01u {light_second} 27u {light_second} 27.01u 0)

* pulse sources, 5 ns edges
vreset_in RESET_IN 0 pwl(0 0 0.5u 0 0.505u {vdd} 1.5u {vdd} 1.505u 0
+ 20u 0 20.005u {vdd} 21u {vdd} 21.005u 0)
von_in ON_IN 0 pwl(0 0 10u 0 10.005u {vdd} 20u {vdd} 20.005u 0 30u 0 30.005u {vdd})
vsample_in SAMPLE_IN 0 pwl(0 0 10u 0 10.005u {vdd} 19.5u {vdd} 19.505u 0 30u 0 30.005u {vdd})
vhold_in HOLD_IN 0 pwl(0 {vdd} 10u {vdd} 10.005u 0 24u 0 24.005u {vdd} 30u {vdd} 30.005u 0)

* drivers
xdrive_reset RESET_IN VSS VSS DRIVE DRIVE PD_RESET sky130_fd_sc_hd__buf_2
xdrive_on ON_IN VSS VSS DRIVE DRIVE BUFFER_ON sky130_fd_sc_hd__buf_2
xdrive_sample SAMPLE_IN VSS VSS DRIVE DRIVE SAMPLE sky130_fd_sc_hd__buf_2
xdrive_compare VSS VSS VSS DRIVE DRIVE COMPARE sky130_fd_sc_hd__buf_2
xdrive_update_max VSS VSS VSS DRIVE DRIVE UPDATE_MAX sky130_fd_sc_hd__buf_2
xdrive_update_min VSS VSS VSS DRIVE DRIVE UPDATE_MIN sky130_fd_sc_hd__buf_2
xdrive_hold HOLD_IN VSS VSS DRIVE DRIVE HOLD sky130_fd_sc_hd__buf_2

* pixel
xpixel VDD VSS PD VBP VBN VRST VMID PD_RESET BUFFER_ON SAMPLE COMPARE UPDATE_MAX UPDATE_MIN HOLD Q_MAX Q_MIN begzone_pixel

.tran 5n 70u 0 20n
.save v(SPAN_LEVEL) v(PD) v(xpixel.xmax.top) v(xpixel.xmin.top) i(vpixel)

.control
set num_threads=1

* calibrate the light so that C1 moves by the span
run
meas tran first_level find v(xpixel.xmax.top) at=19.4u
meas tran final_level find v(xpixel.xmax.top) at=70u
let trial_span = final_level - first_level
let span_target = v(SPAN_LEVEL)[0]
let light_new = 20.5e-9 * abs(span_target) / abs(trial_span)
alterparam light = $&light_new
reset
run

* measure the settled run
meas tran max_first find v(xpixel.xmax.top) at=19.4u
meas tran max_early find v(xpixel.xmax.top) at=38u
meas tran max_final find v(xpixel.xmax.top) at=70u
meas tran min_early find v(xpixel.xmin.top) at=38u
meas tran min_final find v(xpixel.xmin.top) at=70u
meas tran pd_first find v(PD) at=9.9u
meas tran pd_second find v(PD) at=29.9u
meas tran pixel_current avg i(vpixel) from=30u to=40u
meas tran idle_current avg i(vpixel) from=25u to=29.5u

let span_mv = (max_final - max_first) * 1000
let error_max = abs(max_early - max_final) * 1000
let error_min = abs(min_early - min_final) * 1000
let error_mv = error_max
if error_min > error_max
  let error_mv = error_min
end
* take the follower current as the rise of the pixel supply current over idle
let buffer_ua = (idle_current - pixel_current) * 1e6
echo "span_mv = $&span_mv"
echo "error_mv = $&error_mv"
echo "buffer_ua = $&buffer_ua"
.endc

.end
