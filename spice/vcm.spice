* Common-mode reference

.subckt vcm_amp inp fb out ib vdd vss

* bias input, lvt so that ib sits 0.5 to 0.8 V below vdd
xdiode ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* nmos bias branch, 1.25 uA
xbranch nbias ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbranchn nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail, 1.2 uA
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, lvt so that the tail keeps 0.25 V at ss_cold
xinp mirror inp tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinn gate fb tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* mirror load
xloadd mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloado gate mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* follower, 3.9 uA
* Its p-well sits in a deep n-well and is tied to out. With the body at vss the gate
* would sit near 1.4 V at ss_cold, which leaves the mirror load too little headroom.
xfollow shunt gate out out sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfeed shunt ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* shunt device, 30 uA
* Keep it well above the 7.5 uA peak that R1 pushes into out, because its gm sets
* the output impedance and the second harmonic on VCM.
xshunt out shunt rail vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* shunt supply, a mirror device sized for about 80 uA
* It runs in triode with about 50 mV across it at tt. With no ib current it opens, so the
* shunt device cannot fight the clamp on vcm while its own gate floats. L=1 keeps
* its leakage at ff_hot in the nA range.
xrail rail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58

* output sink, 34 uA
* It must take the whole Z copy source current that R1 carries into out at enable.
* With 17 uA, VCM rose past the X pair's input range at ff, 70 C, 1.62 V and the
* core latched with X at vdd.
xsink out nbias vss vss sky130_fd_pr__nfet_01v8 w=44 l=2 ad=12.76 as=12.76 pd=88.58 ps=88.58

* outer loop pole, crossover near 6 MHz
xcgate gate vss sky130_fd_pr__cap_mim_m3_1 w=12.10 l=12.10

* local loop compensation, one 0.1 pF unit and an 8 kOhm zero
xzero shunt zero vss sky130_fd_pr__res_high_po w=0.69 l=16
xmiller zero out sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* estimated wire loads
cw_nbias nbias vss 3f
cw_tail tail vss 3f
cw_mirror mirror vss 3f
cw_gate gate vss 3f
cw_shunt shunt vss 3f
cw_zero zero vss 2f
cw_rail rail vss 5f

.ends vcm_amp

.subckt vcm en vcm ib vdd vss

* enable inverter
xenn en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenp en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* divider supply switch, under 0.1% of the divider
xswitch top en_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* divider, 12 over 12 equal units for half of vdd, 0.93 uA at tt
xupper0 top upper1 vss sky130_fd_pr__res_high_po w=0.35 l=80
xupper1 upper1 upper2 vss sky130_fd_pr__res_high_po w=0.35 l=80
xupper2 upper2 upper3 vss sky130_fd_pr__res_high_po w=0.35 l=80
xupper3 upper3 upper4 vss sky130_fd_pr__res_high_po w=0.35 l=80
xupper4 upper4 upper5 vss sky130_fd_pr__res_high_po w=0.35 l=80
xupper5 upper5 upper6 vss sky130_fd_pr__res_high_po w=0.35 l=80
xupper6 upper6 upper7 vss sky130_fd_pr__res_high_po w=0.35 l=80
xupper7 upper7 upper8 vss sky130_fd_pr__res_high_po w=0.35 l=80
xupper8 upper8 upper9 vss sky130_fd_pr__res_high_po w=0.35 l=80
xupper9 upper9 upper10 vss sky130_fd_pr__res_high_po w=0.35 l=80
xupper10 upper10 upper11 vss sky130_fd_pr__res_high_po w=0.35 l=80
xupper11 upper11 ref vss sky130_fd_pr__res_high_po w=0.35 l=80
xlower0 ref lower1 vss sky130_fd_pr__res_high_po w=0.35 l=80
xlower1 lower1 lower2 vss sky130_fd_pr__res_high_po w=0.35 l=80
xlower2 lower2 lower3 vss sky130_fd_pr__res_high_po w=0.35 l=80
xlower3 lower3 lower4 vss sky130_fd_pr__res_high_po w=0.35 l=80
xlower4 lower4 lower5 vss sky130_fd_pr__res_high_po w=0.35 l=80
xlower5 lower5 lower6 vss sky130_fd_pr__res_high_po w=0.35 l=80
xlower6 lower6 lower7 vss sky130_fd_pr__res_high_po w=0.35 l=80
xlower7 lower7 lower8 vss sky130_fd_pr__res_high_po w=0.35 l=80
xlower8 lower8 lower9 vss sky130_fd_pr__res_high_po w=0.35 l=80
xlower9 lower9 lower10 vss sky130_fd_pr__res_high_po w=0.35 l=80
xlower10 lower10 lower11 vss sky130_fd_pr__res_high_po w=0.35 l=80
xlower11 lower11 vss vss sky130_fd_pr__res_high_po w=0.35 l=80

* buffer
xamp ref vcm vcm ib vdd vss vcm_amp

* hold vcm at vss while disabled
* Its drain adds about 1 fF to vcm, so a loop testbench that drives vcm_amp alone
* must load out with a copy of this device.
xclamp vcm en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
cw_en_n en_n vss 2f
cw_top top vss 3f
cw_ref ref vss 5f
cw_upper1 upper1 vss 2f
cw_upper2 upper2 vss 2f
cw_upper3 upper3 vss 2f
cw_upper4 upper4 vss 2f
cw_upper5 upper5 vss 2f
cw_upper6 upper6 vss 2f
cw_upper7 upper7 vss 2f
cw_upper8 upper8 vss 2f
cw_upper9 upper9 vss 2f
cw_upper10 upper10 vss 2f
cw_upper11 upper11 vss 2f
cw_lower1 lower1 vss 2f
cw_lower2 lower2 vss 2f
cw_lower3 lower3 vss 2f
cw_lower4 lower4 vss 2f
cw_lower5 lower5 vss 2f
cw_lower6 lower6 vss 2f
cw_lower7 lower7 vss 2f
cw_lower8 lower8 vss 2f
cw_lower9 lower9 vss 2f
cw_lower10 lower10 vss 2f
cw_lower11 lower11 vss 2f

.ends vcm
