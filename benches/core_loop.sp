osc_core output follower loop gain on the extracted core

* The follower loop is opened for AC by 1 MH from W to WFB and 1 F from WFB
* to the test source, as in benches/loop.sp. The X buffer is closed (XFB at X)
* with C3 at code 31 and EN is high. Y is held at VCM, so R2 inside the core
* loads W to VCM and the oscillator loop stays open.

.include ../spice/c3bank.spice
.include ../spice/osc_caps.spice

vsup vdd 0 {vdd}
vcm vcm 0 {0.5*vdd}
vvc vc 0 {0.5*vdd+0.70}
vvcb vcb 0 {0.5*vdd-0.70}
vhi hi 0 {vdd}
vlo lo 0 0

* 10 uA drawn from the bias diode, as the bias block does
iib ib 0 10u

xcore x x vcm z w wfb vc vcb vcm ib hi vdd 0 osc_core

* follower loop opened at WFB
lw w wfb 1meg
cw wfb tw 1
vtw tw 0 dc 0 ac 1

* C1 at Z (C2 sits on the VCM source), C3 at code 31, and the output load
xcaps vcm z 0 osc_caps
xbank x hi hi hi hi hi vdd 0 c3bank
cload w 0 10p
rload w 0 100k

.control
set num_threads=1
ac dec 40 1e4 1e9
let lgw = -v(w)/v(wfb)
let dbw = db(lgw)
let phw = 180/pi*cph(lgw)
meas ac ugf_w when dbw=0 fall=1
meas ac ph_w find phw when dbw=0 fall=1
* The margin wraps into -180 to 180 degrees, because the continuous phase can
* start a turn away at the lowest frequency, where the DC loop inside the core acts
let follower_pm_deg = (180 + ph_w) - 360*floor((180 + ph_w + 180)/360)
let follower_ugf_mhz = ugf_w/1e6
print follower_pm_deg follower_ugf_mhz
.endc
.end
