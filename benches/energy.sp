begzone energy a frame with both memories updating

.include spice/begzone_pixel.spice
.include spice/bias.spice
.include spice/photodiode.spice

* bench levels
* The light puts the photodiode 250 mV below reset at the read, mid-window.
.param fps=15 vmid=0.9 vrst=0.6
.param frame_time={1/fps} light={0.25*200f*fps}

* supplies: the pixel and the drivers are counted, the bench bias is not
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vbias vdd_bias 0 {vdd}
xbias vdd_bias 0 vbp vbn bench_bias
vmid_source vmid_source 0 {vmid}
rmid vmid_source vmid 1k
vrst_source vrst_source 0 {vrst}
rrst vrst_source vrst 1k
vrate rate 0 {fps}

* photodiode and light
xpd pd 0 photodiode
ilight pd 0 {light}

* pixel
xpix vdd 0 pd vbp vbn vrst vmid pd_reset buffer_on sample compare update_max update_min hold q_max q_min begzone_pixel

* bench pulses, one frame at each multiple of the frame time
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
xdrive5 update_in 0 0 vdrv vdrv update_max sky130_fd_sc_hd__buf_2
xdrive6 update_in 0 0 vdrv vdrv update_min sky130_fd_sc_hd__buf_2
xdrive7 hold_in 0 0 vdrv vdrv hold sky130_fd_sc_hd__buf_2
xreceive1 q_max 0 0 vdrv vdrv q_max_out sky130_fd_sc_hd__buf_1
xreceive2 q_min 0 0 vdrv vdrv q_min_out sky130_fd_sc_hd__buf_1

* Gear integration, since the trapezoidal rule rings on the supply current
* after a fast edge and a long idle step, which spoils its integral.
.option method=gear
.tran 10n {4*frame_time} 0 {frame_time/200}

.control
save i(vdd) i(vdrv) v(vdd) v(rate) v(sample)
run
let supply = v(vdd)[0]
let period = 1 / v(rate)[0]
let frame_start = 3 * period
let frame_end = 4 * period
let idle_start = frame_start + 100e-6
let idle_end = frame_end - 100e-6

* count the frames, since a periodic pulse can lose a breakpoint
meas tran sample_area integ v(sample) from=0 to=$&frame_end
let frames_seen = sample_area / (supply * 9.5e-6)
print frames_seen

* charge of the third frame
* The drivers' standing leakage is left out, since they stand for column
* drivers shared by many pixels; their switching charge is counted.
meas tran pixel_charge integ i(vdd) from=$&frame_start to=$&frame_end
meas tran driver_charge integ i(vdrv) from=$&frame_start to=$&frame_end
meas tran pixel_idle avg i(vdd) from=$&idle_start to=$&idle_end
meas tran driver_idle avg i(vdrv) from=$&idle_start to=$&idle_end
let pixel_pc = -1e12 * pixel_charge
let driver_pc = -1e12 * (driver_charge - driver_idle * period)
let energy_pj = supply * (pixel_pc + driver_pc)
let idle_pa = -1e12 * pixel_idle
let driver_leak_na = -1e9 * driver_idle
print energy_pj pixel_pc driver_pc idle_pa driver_leak_na
.endc
.end
