* Oscillator core

* xfb and wfb are the feedback inputs of the X buffer and the output follower.
* The top level ties them to x and w; the loop benches break them there.
.subckt osc_core x xfb y z w wfb vc vcb vcm ib en vdd vss

* amplifier
xamp y x xfb z w wfb ib en vcm vdd vss cfoa

* R1, Z to VCM
xr1 z vcm vc vcb vcm vcr

* R2, W to Y
xr2 w y vc vcb vcm vcr

.ends osc_core
