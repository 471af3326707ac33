* Class-A current-feedback amplifier

* The X buffer and the output follower each close their loop outside the
* subcircuit (xfb to x, wfb to w), so the loop bench can break them. osc_core
* ties both.
.subckt cfoa y x xfb z w wfb ib vdd vss

* bias reference, 10 uA from the bias block, lvt and wide so every
* source below keeps about 0.1 V of saturation voltage at 1.62 V
xpb ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* nmos reference, 10 uA, L=2 for matching with the tails below
xpref nref ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xnref nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode gates, 5 uA each through long diodes, about one overdrive above the devices they guard
xpcas ncas ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xncas ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
xnpcas pcas nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xppcas pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.43 as=0.43 pd=3.58 ps=3.58

* X buffer
xx y x xfb z ib nref ncas pcas vdd vss cfoa_xstage

* output follower
xw z w wfb ib vdd vss cfoa_follower

* estimated wire loads
cw_nref nref vss 3f
cw_ncas ncas vss 3f
cw_pcas pcas vss 3f

.ends cfoa


* X buffer with Z copy and soft limiter
.subckt cfoa_xstage y x xfb z pb nref ncas pcas vdd vss

* tail, 20 uA, 0.11 V overdrive leaves room for inputs up to 0.9 V at ss_cold
xtail tail pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58

* input pair, lvt, weak inversion for gm and for headroom
* n-well at the common source to keep body effect off the headroom
xin1 d1 xfb tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xin2 g y tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* mirror load, 10 uA each, same density and L as the X stage so g sits at d1
xld1 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xld2 g d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gain setting, 250 kOhm; the stage gain is gm R / 2 with the mirror, about 19
xrl g d1 vss sky130_fd_pr__res_high_po w=0.35 l=269

* X stage, 20 uA class-A, never slews at 2 MHz with 150 mV at X
* cascoded like the Z copy, so both see the same drain voltages and copy exactly
* W=64 rather than 60 makes up for the lower drain voltage of the cascoded sources
xsrc xp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
xxcp x pcas xp vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xxcn x ncas xn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xout xn g vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* limiter sense, a quarter copy of the X stage into a strong-inversion pmos diode
* (9 kOhm of sense gain), so the limiter sees the X current linearly
xsense pd g vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsensed pd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38

* limiter reference, the same pair of devices on d1, which carries the DC of g
* W=0.55 makes up for g sitting 15 mV above d1 (drain-induced barrier lowering of the X stage)
xref pr d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.5 ad=0.16 as=0.16 pd=1.68 ps=1.68
xrefd pr pr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38

* Z copy, a pmos pair near weak inversion whose tanh conveys the whole X current
* and compresses it, which sets the amplitude softly
xltail ltail pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xlim1 vss pd ltail ltail sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xlim2 z pr ltail ltail sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58

* Z sink, 10 uA against the idle half of the pair, cascoded for over 10 MOhm at Z
xzsink zc nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xzcn z ncas zc vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire loads
cw_tail tail vss 3f
cw_d1 d1 vss 3f
cw_g g vss 5f
cw_xp xp vss 3f
cw_xn xn vss 3f
cw_zc zc vss 3f
cw_ltail ltail vss 2f
cw_pd pd vss 2f
cw_pr pr vss 2f

.ends cfoa_xstage


* Output follower
.subckt cfoa_follower z w wfb pb vdd vss

* tail, 20 uA
xtail tail pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58

* input pair, as in the X buffer
xin1 d1 wfb tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xin2 g z tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* mirror load, 10 uA each, same density as the output
xld1 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xld2 g d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58

* gain setting, 120 kOhm, stage gain about 9
xrl g d1 vss sky130_fd_pr__res_high_po w=0.35 l=129

* output, 40 uA source against 32 uA sink plus 8 uA into 100 kOhm
xsrc w pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
xout w g vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* estimated wire loads
cw_tail tail vss 3f
cw_d1 d1 vss 3f
cw_g g vss 3f

.ends cfoa_follower
