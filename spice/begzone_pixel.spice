* begzone pixel top

.subckt begzone_pixel VDD VSS PD VBP VBN VRST VMID PD_RESET BUFFER_ON SAMPLE COMPARE UPDATE_MAX UPDATE_MIN HOLD Q_MAX Q_MIN

* frontend
xfrontend VDD VSS PD VP VBP VRST PD_RESET BUFFER_ON frontend

* running-average memories
xmax VDD VSS VP SAMPLE UPDATE_MAX HOLD VMID VMAX sc_memory
xmin VDD VSS VP SAMPLE UPDATE_MIN HOLD VMID VMIN sc_memory

* comparators, hot-high and hot-low
xcmax VDD VSS VP VMAX COMPARE VBN Q_MAX comparator
xcmin VDD VSS VMIN VP COMPARE VBN Q_MIN comparator

* wiring between the leaves
* Each value is the extracted pixel's capacitance between two of its nets less
* what the leaves' own extractions already hold between them. Values under
* 0.05 fF are left out.

* VP, read from the extracted layout of layout/begzone_pixel.tcl
cwire_vp_vmax VP VMAX 0.0495f
cwire_vp_vmin VP VMIN 0.161f
cwire_vp_sample VP SAMPLE 0.23f
cwire_vp_update_max VP UPDATE_MAX 0.178f
cwire_vp_update_min VP UPDATE_MIN 0.138f
cwire_vp_hold VP HOLD 0.214f
cwire_vp_buffer_on VP BUFFER_ON 0.155f
cwire_vp_vbp VP VBP 0.153f
cwire_vp_vmid VP VMID 0.105f
cwire_vp_vdd VP VDD 0.472f
cwire_vp_vss VP VSS 7.78f

* bounds, read from the extracted layout of layout/begzone_pixel.tcl
* The wiring adds under 0.02 fF from COMPARE, SAMPLE or the UPDATE lines onto
* either bound, so none is listed.
cwire_vmax_vmid VMAX VMID 0.0692f
cwire_vmax_vdd VMAX VDD 0.131f
cwire_vmax_vss VMAX VSS 1.14f
cwire_vmin_vmid VMIN VMID 0.0834f
cwire_vmin_vdd VMIN VDD 0.129f
cwire_vmin_vss VMIN VSS 1.25f

* control lines, read from the extracted layout of layout/begzone_pixel.tcl
cwire_sample_update_max SAMPLE UPDATE_MAX 0.241f
cwire_sample_update_min SAMPLE UPDATE_MIN 0.241f
cwire_sample_hold SAMPLE HOLD 0.204f
cwire_sample_vss SAMPLE VSS 7.23f
cwire_update_max_update_min UPDATE_MAX UPDATE_MIN 0.221f
cwire_update_max_hold UPDATE_MAX HOLD 0.237f
cwire_update_max_vss UPDATE_MAX VSS 5.37f
cwire_update_min_hold UPDATE_MIN HOLD 0.237f
cwire_update_min_vss UPDATE_MIN VSS 5.36f
cwire_hold_vss HOLD VSS 10.6f
cwire_compare_vdd COMPARE VDD 0.63f
cwire_compare_vss COMPARE VSS 3.78f
cwire_buffer_on_vbp BUFFER_ON VBP 0.0808f
cwire_buffer_on_vdd BUFFER_ON VDD 0.496f
cwire_buffer_on_vss BUFFER_ON VSS 1.39f
cwire_pd_reset_vbp PD_RESET VBP 0.107f

* supplies and bias, read from the extracted layout of layout/begzone_pixel.tcl
cwire_pd_vss PD VSS 0.0907f
cwire_vrst_vss VRST VSS 0.0588f
cwire_vbp_vss VBP VSS 1.2f
cwire_vbn_vdd VBN VDD 0.21f
cwire_vbn_vss VBN VSS 0.964f
cwire_vmid_vdd VMID VDD 0.0616f
cwire_vmid_vss VMID VSS 0.983f
cwire_vdd_vss VDD VSS 7.13f

.ends begzone_pixel
