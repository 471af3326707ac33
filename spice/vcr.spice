* Voltage-controlled resistor

* Complementary pair with both bodies at VCM, so the conductance is
* K (2 VC - VDD - Vtn - abs(Vtp)) and the square terms of the two devices cancel.
* Each device is two equal halves, so R1 and R2 can be interleaved in common centroid.
.subckt vcr a b vc vcb vcm

* nmos halves, 19 um2 in all for a G(R1)/G(R2) sigma near 1.5% at 1 MHz
* p-well in deep n-well, body at VCM
xn1 a vc b vcm sky130_fd_pr__nfet_01v8_lvt w=2 l=4.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 a vc b vcm sky130_fd_pr__nfet_01v8_lvt w=2 l=4.8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pmos halves, n-well at VCM, 112 um2 in all
* 8.4 times the nmos W/L, which brings the second harmonic of OUT at 1.5 MHz
* in the window down to about 1% at tt; equal K (4.3 times) left about 4%
xp1 a vcb b vcm sky130_fd_pr__pfet_01v8_lvt w=14 l=4 ad=4.06 as=4.06 pd=28.58 ps=28.58
xp2 a vcb b vcm sky130_fd_pr__pfet_01v8_lvt w=14 l=4 ad=4.06 as=4.06 pd=28.58 ps=28.58

.ends vcr
