* Oscillator core

.subckt osc_core x y z w vc vcb vcm ib vdd vss

* amplifier, both loops closed here
xamp y x x z w w ib vdd vss cfoa

* R1, Z to VCM
xr1 z vcm vc vcb vcm vcr

* R2, W to Y
xr2 w y vc vcb vcm vcr

* estimated wire loads, X and W leave the core
cw_x x vss 10f
cw_y y vss 5f
cw_z z vss 5f
cw_w w vss 10f

.ends osc_core
