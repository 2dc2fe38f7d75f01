Dark frame of the photodiode and frontend

.include spice/photodiode.spice
.include spice/bias.spice

.param fps=15
.param frame={1/fps}
.param vrst=0.6

* supplies and bench bias
vfrontend VDD 0 {vdd}
vdrive DRIVE 0 {vdd}
vsupply_bias BIAS_SUPPLY 0 {vdd}
vss VSS 0 0
vreset_level VRST 0 {vrst}
xbias BIAS_SUPPLY VSS VBP VBN bench_bias

* photodiode, no light
xphotodiode PD VSS photodiode

* two frames, reset at the end of the first
von_in ON_IN 0 pwl(0 0 1u 0 1.005u {vdd} 11u {vdd} 11.005u 0
+ {frame+1u} 0 {frame+1.005u} {vdd} {frame+11u} {vdd} {frame+11.005u} 0)
vreset_in RESET_IN 0 pwl(0 0 11u 0 11.005u {vdd} 12u {vdd} 12.005u 0)
xdrive_on ON_IN VSS VSS DRIVE DRIVE BUFFER_ON sky130_fd_sc_hd__buf_2
xdrive_reset RESET_IN VSS VSS DRIVE DRIVE PD_RESET sky130_fd_sc_hd__buf_2

* frontend
xfrontend VDD VSS PD VP VBP VRST PD_RESET BUFFER_ON frontend

.tran 10n {frame+12u} 0 20u
.save v(PD) v(VP) v(PD_RESET) v(BUFFER_ON)

.control
set num_threads=1
run

* read 8 us after the buffer turns on, one frame after reset
meas tran reset_end when v(PD_RESET)=0.8 fall=1
meas tran second_on when v(BUFFER_ON)=0.8 rise=2
let settled_time = reset_end + 1u
let read_time = second_on + 8u
meas tran vpd_reset find v(PD) at=$&settled_time
meas tran vpd_read find v(PD) at=$&read_time
meas tran vp_read find v(VP) at=$&read_time
let dark_drop_mv = (vpd_reset - vpd_read) * 1000
echo "dark_drop_mv = $&dark_drop_mv"
.endc

.end
