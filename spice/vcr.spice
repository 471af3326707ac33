* Voltage-controlled resistor

* Complementary pair with both bodies at VCM, so the conductance is
* K (2 VC - VDD - Vtn - abs(Vtp)) and the square terms of the two devices cancel.
* Each device is two equal halves, so R1 and R2 can be interleaved in common centroid.
.subckt vcr a b vc vcb vcm

* nmos halves, 19 um2 in all for a G(R1)/G(R2) sigma well under 1.5% at 1 MHz
* W/L 1.4 times below the first cut, the least that leaves VC for 78 uS
* (2.2 MHz with the MIM high) about 50 mV under VDD at ss, 0 C, 1.62 V
* p-well in deep n-well, body at VCM
xn1 a vc b vcm sky130_fd_pr__nfet_01v8_lvt w=1.7 l=5.7 ad=0.493 as=0.493 pd=3.98 ps=3.98
xn2 a vc b vcm sky130_fd_pr__nfet_01v8_lvt w=1.7 l=5.7 ad=0.493 as=0.493 pd=3.98 ps=3.98

* pmos halves, n-well at VCM, 135 um2 in all
* 5.8 times the nmos W/L, near equal K. The ratio that nulls each resistor's
* own second harmonic at 75 mV moves from about 6.4 at ss_cold through 5.5 at tt
* to 5.3 at ff_hot, so this one sits between the ends (-0.6% and +0.6%).
xp1 a vcb b vcm sky130_fd_pr__pfet_01v8_lvt w=10.8 l=6.25 ad=3.132 as=3.132 pd=22.18 ps=22.18
xp2 a vcb b vcm sky130_fd_pr__pfet_01v8_lvt w=10.8 l=6.25 ad=3.132 as=3.132 pd=22.18 ps=22.18

.ends vcr
