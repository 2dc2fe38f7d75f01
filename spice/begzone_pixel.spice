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

* estimated wire loads between the leaves
cwire_vp VP VSS 4f
cwire_vmax VMAX VSS 1.5f
cwire_vmin VMIN VSS 1.5f

.ends begzone_pixel
