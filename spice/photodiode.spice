* Bench photodiode

.subckt photodiode PD VSS

* junction for the capacitance law and dark current
* A 0.4 um square is used because the sidewall term dominates at 70 C. A 1 um2
* square leaks 0.46 pA at ff_hot and would drop PD by 0.19 V in a 15 fps frame.
xjunction VSS PD sky130_fd_pr__diode_pw2nd_05v5 area=0.16 perim=1.6

* MIM units to about 200 fF
xunit1 PD VSS sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
xunit2 PD VSS sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1

.ends photodiode
