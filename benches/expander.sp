cintone expander conductance and harmonics against the Z amplitude

* Z is driven by a 1.5 MHz sine about VCM; the expander's current is read
* through vmeas. One code of C3 is about 1.4 uS at Z at 1.5 MHz.

vsup vdd 0 {vdd}
vcm vcm 0 {0.5*vdd}
ibias 0 ibias 10u
rbias ibias 0 10meg
ven en 0 {vdd}
xbias ibias en ib ib_vcm ib_peak ib_comp vdd 0 bias
* idle loads on the spare outputs, as the receiving blocks' diodes
xl1 ib_vcm ib_vcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xl2 ib_peak ib_peak vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xl3 ib_comp ib_comp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* the amplifier's own references, as in cfoa
xpb ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xpref nref ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xnref nref nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcas ncas ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xncas ncas ncas 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
xnpcas pcas nref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xppcas pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.43 as=0.43 pd=3.58 ps=3.58

vz zs 0 dc {0.5*vdd} sin({0.5*vdd} {amp} 1.5meg)
vmeas zs z 0
xexp z vcm ib nref ncas pcas vdd 0 cfoa_expander

* the expander's schematic; the configuration holds the core only as its
* extracted layout, in which the expander is flattened
.include spice/cfoa.spice

.param amp=0.002
.control
save i(vmeas)
let w = 2*pi*1.5e6

* rest conductance at 2 mV
tran 2n 8u 0 2n
linearize i(vmeas)
let ps1 = i(vmeas)*sin(w*time)
let pc1 = i(vmeas)*cos(w*time)
meas tran s1 integ ps1 from=4u to=8u
meas tran c1 integ pc1 from=4u to=8u
let expander_rest_us = sqrt(s1^2 + c1^2)/2u/0.002*1e6
print expander_rest_us

* conductance and harmonics at 70 mV, the middle of the window
alterparam amp=0.07
reset
tran 2n 8u 0 2n
linearize i(vmeas)
let ps1 = i(vmeas)*sin(w*time)
let pc1 = i(vmeas)*cos(w*time)
let ps2 = i(vmeas)*sin(2*w*time)
let pc2 = i(vmeas)*cos(2*w*time)
let ps3 = i(vmeas)*sin(3*w*time)
let pc3 = i(vmeas)*cos(3*w*time)
meas tran s1 integ ps1 from=4u to=8u
meas tran c1 integ pc1 from=4u to=8u
meas tran s2 integ ps2 from=4u to=8u
meas tran c2 integ pc2 from=4u to=8u
meas tran s3 integ ps3 from=4u to=8u
meas tran c3 integ pc3 from=4u to=8u
let a1 = sqrt(s1^2 + c1^2)
let expander_g70_us = a1/2u/0.07*1e6
let expander_hd2_70_pct = sqrt(s2^2 + c2^2)/a1*100
let expander_hd3_70_pct = sqrt(s3^2 + c3^2)/a1*100
print expander_g70_us expander_hd2_70_pct expander_hd3_70_pct
.endc
.end
