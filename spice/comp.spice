* Latched comparator
* Generated: spice/comp.spice is written from scripts/comp.src by scripts/fill_junctions.py (make comp); edit the source.
.subckt comp vpk mean vthl vthh sel sample latch cmp ib vdd vss

* bias input, 10 uA in ten 1 uA units
xpb0 ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb1 ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb2 ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb3 ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb4 ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb5 ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb6 ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb7 ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb8 ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb9 ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* nmos reference for the preamplifier and latch tails, 1 uA
xpr nb ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* buffer sample, minimum inverters
xis1n sample_b sample vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xis1p sample_b sample vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xis2n sample_buf sample_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xis2p sample_buf sample_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* delay sample, L=2 inverters into 50 fF for 10 to 30 ns
xid1n delay1 sample_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xid1p delay1 sample_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcd1 delay1 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xid2n delay2 delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xid2p delay2 delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcd2 delay2 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* latch sel while sample is low
* The threshold is applied after sampling, and a sel change there must not move it.
xselin sel sample_buf sel_keep vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xselip sel sample_b sel_keep vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xisel1n sel_b sel_keep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xisel1p sel_b sel_keep vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xisel2n sel_buf sel_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xisel2p sel_buf sel_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xselfn sel_buf sample_b sel_keep vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xselfp sel_buf sample_buf sel_keep vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* top plate phase, closes late and opens first
xnat1 top_b sample_buf nand_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnat2 nand_mid delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnat3 top_b sample_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnat4 top_b delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xitn top top_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xitp top top_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bottom plate phases, move first and return last
xnor1 bottom_hold sample_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor2 bottom_hold delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor3 nor_mid sample_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnor4 bottom_hold delay2 nor_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xibsn bottom_sample bottom_hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xibsp bottom_sample bottom_hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* buffer latch into the clock
xil1n latch_b latch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xil1p latch_b latch vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xil2n clock latch_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xil2p clock latch_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* threshold mux, minimum nfets below 0.1 V
xmuxl vthl sel_b vth_sel vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmuxh vthh sel_buf vth_sel vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold the threshold locally, 0.5 pF
* It gives the threshold side the same bottom plate impedance as the vss side during the latch.
xcth vth_sel vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5

* positive input, vpk sampled against vss
* Minimum transmission gates settle 2 pF well within the 1 us sample. The
* W=2 bottom switches hold the plates during the latch.
xtgpn vpk top inp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtgpp vpk top_b inp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcp inp botp sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xswps botp bottom_sample vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswph botp bottom_hold vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* negative input, the mean of out sampled against vss and lifted by the threshold after sampling
* Keep the threshold step on this side. On the vpk side it would push charge into
* the hold capacitor of the peak detector whenever sel changes.
xtgnn mean top inn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtgnp mean top_b inn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcn inn botn sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xswns botn bottom_sample vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswnh botn bottom_hold vth_sel vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* couple the held inputs into the preamplifier, 50 fF a side
* Keep these small. At the first sample after power-up each one carries its
* full step from the floating gate level to the zeroed level onto vpk or the
* mean node, and 200 fF moved the mean node by 9 mV for over 10 us.
* The negative coupling node rests on inp while the preamplifier is zeroed
* and moves to inn only after the top plates have opened. Both sides are then
* zeroed on the same voltage, and since the node returns to inn charged to
* vpk, the charge it shares with inn cancels at the decision level.
xccp inp gp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xccn couple gn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcsn inp top couple vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcsp inp top_b couple vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xchn inn bottom_hold couple vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xchp inn bottom_sample couple vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* preamplifier tail, 2 uA
xpt1 ptail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpt2 ptail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* preamplifier pair, 1 um2 for little gate load on the 50 fF couplers
* Zeroing leaves about a tenth of its 7.7 mV offset sigma.
xpa1 d1 gp ptail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa2 d2 gn ptail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* preamplifier loads, cross pair at 0.7 of the diode for a gain of about 10
xpd1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd2 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpx1 d1 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
xpx2 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38

* zero the preamplifier, each input tied to its own drain while top is high
* This stores the preamplifier offset on the coupling capacitors, so only
* a tenth of it and a tenth of the latch offset remain.
xazpn gp top d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xazpp gp top_b d1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaznn gn top d2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaznp gn top_b d2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* strongarm latch on the preamplifier outputs, whose drains fall as their gates rise
* Keep the tail a 2 uA source under the clock switch. The pair then integrates for
* several ns, and the kick of its gate charge stays small against the preamplifier.
xlts1 tail nb tail_switch vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlts2 tail nb tail_switch vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlt tail_switch clock vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlip xp d2 tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlin xn d1 tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlnp outp outn xp vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlnn outn outp xn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlpp outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlpn outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlr1 outp clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlr2 outn clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlr3 xp clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlr4 xn clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* isolate the latch from the set-reset latch, whose input load depends on its state
xibpn setp outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xibpp setp outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xibnn setn outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xibnp setn outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* set-reset latch, setp high sets
xsr1 q setn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsr2 q q_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsr3 sr_mid1 setn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsr4 q q_b sr_mid1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsr5 q_b setp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsr6 q_b q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsr7 sr_mid2 setp vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsr8 q_b q sr_mid2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* output driver, with a dummy on q
xion cmp q_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xiop cmp q_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xidn q_dummy q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xidp q_dummy q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire loads
cw_sel_keep sel_keep vss 1f
cw_sel_b sel_b vss 1f
cw_sel_buf sel_buf vss 2f
cw_sample_b sample_b vss 1f
cw_sample_buf sample_buf vss 2f
cw_delay1 delay1 vss 1f
cw_delay2 delay2 vss 2f
cw_nand_mid nand_mid vss 1f
cw_nor_mid nor_mid vss 1f
cw_top top vss 4f
cw_top_b top_b vss 4f
cw_bottom_hold bottom_hold vss 4f
cw_bottom_sample bottom_sample vss 4f
cw_latch_b latch_b vss 1f
cw_clock clock vss 3f
cw_vth_sel vth_sel vss 3f
cw_inp inp vss 3f
cw_inn inn vss 3f
cw_couple couple vss 2f
cw_gp gp vss 2f
cw_gn gn vss 2f
cw_ptail ptail vss 2f
cw_d1 d1 vss 3f
cw_d2 d2 vss 3f
cw_botp botp vss 2f
cw_botn botn vss 2f
cw_nb nb vss 2f
cw_tail tail vss 1f
cw_tail_switch tail_switch vss 1f
cw_xp xp vss 1f
cw_xn xn vss 1f
cw_outp outp vss 2f
cw_outn outn vss 2f
cw_setp setp vss 1f
cw_setn setn vss 1f
cw_q q vss 1f
cw_q_b q_b vss 1f
cw_sr_mid1 sr_mid1 vss 1f
cw_sr_mid2 sr_mid2 vss 1f
cw_q_dummy q_dummy vss 1f

.ends comp
