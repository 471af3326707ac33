* Voltage-controlled resistor

* Complementary pair with both bodies at VCM, so the conductance is
* K (2 VC - VDD - Vtn - abs(Vtp)) and the square terms of the two devices cancel.
* Each device is two equal halves, so R1 and R2 can be interleaved in common centroid.
.subckt vcr a b vc vcb vcm

* nmos halves, 19 um2 in all for a G(R1)/G(R2) sigma near 1.5% at 1 MHz
* p-well in deep n-well, body at VCM
xn1 a vc b vcm sky130_fd_pr__nfet_01v8_lvt w=2 l=4.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 a vc b vcm sky130_fd_pr__nfet_01v8_lvt w=2 l=4.8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pmos halves, n-well at VCM, 136 um2 in all
* 10.2 times the nmos W/L: the ratio that nulls the second harmonic of OUT
* moves with the corner, 13 or more at ss_cold and 8.4 or less at ff_hot near 80 mV
* (W of 14, 18 and 22 at the three corners: doc/notes/vcr-second-harmonic.md),
* and this sits between; equal K (4.3 times) left about 4%
xp1 a vcb b vcm sky130_fd_pr__pfet_01v8_lvt w=17 l=4 ad=4.93 as=4.93 pd=34.58 ps=34.58
xp2 a vcb b vcm sky130_fd_pr__pfet_01v8_lvt w=17 l=4 ad=4.93 as=4.93 pd=34.58 ps=34.58

.ends vcr
