* Voltage-controlled resistor

* Complementary pair with both bodies at VCM, so the conductance is
* K (2 VC - VDD - Vtn - abs(Vtp)) and the square terms of the two devices cancel.
.subckt vcr a b vc vcb vcm

* nmos half, K about 200 uA/V2, L=1 above the 0.35 um floor for matching
* p-well in deep n-well, body at VCM
xn a vc b vcm sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* pmos half, 4.3 times wider for equal K, n-well at VCM
xp a vcb b vcm sky130_fd_pr__pfet_01v8_lvt w=3.6 l=1 ad=1.04 as=1.04 pd=7.78 ps=7.78

.ends vcr
