* Bias distribution

.subckt bias ibias en ib_cfoa ib_vcm ib_peak ib_comp vdd vss

* reference diode, 10 uA at about 0.2 V overdrive, long L for output resistance
xref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* copies, 1:1
xcfoa ib_cfoa ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xvcm ib_vcm ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpeak ib_peak ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcomp ib_comp ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* enable inverter
xenn en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenp en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* shunt IBIAS to vss while disabled
* It also grounds every mirror gate, and it keeps the pin near 10 mV, because the
* testbench source would otherwise drive its 10 MOhm shunt towards 100 V.
xshunt ibias en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
cw_en_n en_n vss 2f

.ends bias
