cintone loop gain, phase margin and lag of the CFOA loops and the VCM buffer

* Each loop is opened for AC by 1 MH from its output to its feedback input and
* 1 F from that input to the test source, which keeps the DC operating point.
* The loop gain is -v(output)/v(feedback input).

vsup vdd 0 {vdd}
vcmdc vcmdc 0 {0.5*vdd}
vvc vc 0 {0.5*vdd+0.70}
vvcb vcb 0 {0.5*vdd-0.70}
ibias 0 ibias 10u
rbias ibias 0 10meg
ven en 0 {vdd}
vlo lo 0 0
vhi hi 0 {vdd}

* bias for the four amplifier instances below
xbias1 ibias en ib_open0 ib_open31 ib_closed ib_follow vdd 0 bias
xbias2 ibias2 en ib_vcm ib_vcmamp ib_spare2 ib_spare3 vdd 0 bias
ibias2 0 ibias2 10u
rbias2 ibias2 0 10meg
* idle loads on the spare outputs, as the receiving blocks' diodes
xspare2 ib_spare2 ib_spare2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xspare3 ib_spare3 ib_spare3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* Every amplifier is a whole osc_core, so the loops are measured on the drawn
* and extracted core. Y is held at VCM except in the closed-loop runs, so R2
* inside the core loads W to VCM.

* X buffer open at code 0
xa0 x0 xfb0 vcmdc z0 w0 w0 vc vcb vcmdc ib_open0 hi vdd 0 osc_core
lx0 x0 xfb0 1meg
cx0 xfb0 tx0 1
vtx0 tx0 0 dc 0 ac 1
xbank0 x0 lo lo lo lo lo vdd 0 c3bank
xc0 vcmdc z0 0 osc_caps
cload0 w0 0 10p
rload0 w0 0 100k

* follower open, X buffer closed at code 31
xaf xf xf vcmdc zf wf wfbf vc vcb vcmdc ib_follow hi vdd 0 osc_core
lwf wf wfbf 1meg
cwf wfbf twf 1
vtwf twf 0 dc 0 ac 1
xbankf xf hi hi hi hi hi vdd 0 c3bank
xcf vcmdc zf 0 osc_caps
cloadf wf 0 10p
rloadf wf 0 100k

* X buffer open at code 31
xa31 x31 xfb31 vcmdc z31 w31 w31 vc vcb vcmdc ib_open31 hi vdd 0 osc_core
lx31 x31 xfb31 1meg
cx31 xfb31 tx31 1
vtx31 tx31 0 dc 0 ac 1
xbank31 x31 hi hi hi hi hi vdd 0 c3bank
xc31 vcmdc z31 0 osc_caps
cload31 w31 0 10p
rload31 w31 0 100k

* closed loops at code 31, driven at Y, for the lags
xac xc xc yc zc wc wc vc vcb vcmdc ib_closed hi vdd 0 osc_core
vyc yc 0 dc {0.5*vdd} ac 1
xbankc xc hi hi hi hi hi vdd 0 c3bank
xcc vcmdc zc 0 osc_caps
cloadc wc 0 10p
rloadc wc 0 100k

* VCM buffer open, loaded by an unbiased core (R1 and the resistor bodies)
* and the disable clamp
xamp refv vfb vout ib_vcmamp vdd 0 vcm_amp
vref refv 0 {0.5*vdd}
lv vout vfb 1meg
cv vfb tv 1
vtv tv 0 dc 0 ac 1
xloadv xv xv yv zv wv wv vc vcb vout vdd lo vdd 0 osc_core
vzv zv 0 {0.5*vdd}
vwv wv 0 {0.5*vdd}
vyv yv 0 {0.5*vdd}
vxv xv 0 {0.5*vdd}
xclampv vout lo 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VCM output impedance, closed loop, 1 A of AC current, the same load
xvcm en vz ib_vcm vdd 0 vcm
iz 0 vz dc 0 ac 1
xloadz xz2 xz2 yz zz wz wz vc vcb vz vdd lo vdd 0 osc_core
vzz zz 0 {0.5*vdd}
vwz wz 0 {0.5*vdd}
vyz yz 0 {0.5*vdd}
vxz xz2 0 {0.5*vdd}

.control
ac dec 40 1e4 1e9

let lgx0 = -v(x0)/v(xfb0)
let lgx31 = -v(x31)/v(xfb31)
let lgw = -v(wf)/v(wfbf)
let lgv = -v(vout)/v(vfb)
let dbx0 = db(lgx0)
let dbx31 = db(lgx31)
let dbw = db(lgw)
let dbv = db(lgv)
let phx0 = 180/pi*cph(lgx0)
let phx31 = 180/pi*cph(lgx31)
let phw = 180/pi*cph(lgw)
let phv = 180/pi*cph(lgv)

meas ac ugf_x0 when dbx0=0 fall=1
meas ac ugf_x31 when dbx31=0 fall=1
meas ac ugf_w when dbw=0 fall=1
meas ac ugf_v when dbv=0 fall=1
meas ac ph_x0 find phx0 when dbx0=0 fall=1
meas ac ph_x31 find phx31 when dbx31=0 fall=1
meas ac ph_w find phw when dbw=0 fall=1
meas ac ph_v find phv when dbv=0 fall=1

let hx = v(xc)/v(yc)
let hw = v(wc)/v(zc)
let phhx = 180/pi*cph(hx)
let phhw = 180/pi*cph(hw)
meas ac lagph_x find phhx at=1.5e6
meas ac lagph_w find phhw at=1.5e6
meas ac zv1 find vm(vz) at=1e6
meas ac zv15 find vm(vz) at=1.5e6
meas ac zv2 find vm(vz) at=2e6

* Margins wrap into -180 to 180 degrees, because the continuous phase can start
* a turn away at the lowest frequency, where the DC loop inside the core acts
let pm_x0 = (180 + ph_x0) - 360*floor((180 + ph_x0 + 180)/360)
let pm_x31 = (180 + ph_x31) - 360*floor((180 + ph_x31 + 180)/360)
let xbuffer_pm_deg = (pm_x0 + pm_x31 - abs(pm_x0 - pm_x31))/2
let follower_pm_deg = (180 + ph_w) - 360*floor((180 + ph_w + 180)/360)
let vcm_pm_deg = (180 + ph_v) - 360*floor((180 + ph_v + 180)/360)
let xbuffer_ugf_mhz = ugf_x31/1e6
let follower_ugf_mhz = ugf_w/1e6
let vcm_ugf_mhz = ugf_v/1e6
let xbuffer_lag_ns = -lagph_x/360/1.5e6*1e9
let follower_lag_ns = -lagph_w/360/1.5e6*1e9
let lag_total_ns = xbuffer_lag_ns + follower_lag_ns
let vcm_zout_ohm = zv2
print xbuffer_pm_deg follower_pm_deg vcm_pm_deg
print xbuffer_ugf_mhz follower_ugf_mhz vcm_ugf_mhz
print xbuffer_lag_ns follower_lag_ns lag_total_ns vcm_zout_ohm
.endc
.end
