Noise on V_P while the comparators decide, estimated from .noise

.include spice/photodiode.spice
.include spice/bias.spice

.param level=0.35 vmid={vdd/2}

* supplies and bench bias
vpixel VDD 0 {vdd}
vsupply_bias BIAS_SUPPLY 0 {vdd}
vmid_source VMID 0 {vmid}
xbias BIAS_SUPPLY 0 VBP VBN bench_bias

* frontend and both memories as in a frame at the compare edge
* The reset switch is left on, so that its noise on the photodiode's
* capacitance, which a frame holds from its reset on, is counted too. HOLD
* and the 1 Gohm feeds give the floating memory nodes an operating point.
vreset_level VRST 0 dc {level} ac 1
vreset PD_RESET 0 {vdd}
vbuffer_on BUFFER_ON 0 {vdd}
vsample SAMPLE 0 {vdd}
vupdate UPDATE 0 0
vhold HOLD 0 {vdd}
xphotodiode PD 0 photodiode
xfrontend VDD 0 PD VP VBP VRST PD_RESET BUFFER_ON frontend
xmax VDD 0 VP SAMPLE UPDATE HOLD VMID BOUND_MAX sc_memory
xmin VDD 0 VP SAMPLE UPDATE HOLD VMID BOUND_MIN sc_memory
rbound_max BOUND_MAX VMID 1g
rbound_min BOUND_MIN VMID 1g

.control
set num_threads=1

* integrate the output noise at V_P
noise v(VP) vreset_level dec 20 1 10g
setplot noise2
let noise_mv = 1000 * onoise_total
print noise_mv
.endc

.end
