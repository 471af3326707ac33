* Frequency capacitors

* C1 at Z and C2 at Y, 5.06 pF each from four 25 x 25 um MIM units.
* Top plates on the signal nodes, bottom plates on vss.
.subckt osc_caps y z vss

* C1
xc1a z vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1b z vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1c z vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1d z vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* C2
xc2a y vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2b y vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2c y vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2d y vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25

.ends osc_caps
