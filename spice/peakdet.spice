* Peak detector
.subckt peakdet out vpk clear mean ib vdd vss

* bias input, 10 uA in ten 1 uA units, lvt for headroom at 1.62 V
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

* nmos reference, 1 uA
xpr nb ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* first stage tail, 4 uA
xnt1a tail1 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnt1b tail1 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnt1c tail1 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnt1d tail1 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second stage tail, 3 uA
* At 2 uA VPK settled 3 mV below a 2 MHz peak at ss_cold, and at 4 uA it
* rose 2.6 mV above the peak at ff_hot.
xnt2a tail2 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnt2b tail2 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnt2c tail2 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bleed reference, eight units in series for about 100 nA
xpl0 nl ib bref1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl1 bref1 ib bref2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl2 bref2 ib bref3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl3 bref3 ib bref4 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl4 bref4 ib bref5 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl5 bref5 ib bref6 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl6 bref6 ib bref7 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl7 bref7 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bleed diode, six units in parallel
xnl0 nl nl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnl1 nl nl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnl2 nl nl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnl3 nl nl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnl4 nl nl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnl5 nl nl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* mean of out, two poles at about 50 kHz
* The comparator takes its reference here, so the reading is the peak above
* the mean of out and the offset of out from vcm drops out.
xrfa0 out rfa1 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrfa1 rfa1 rfa2 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrfa2 rfa2 rfa3 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrfa3 rfa3 rfa4 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrfa4 rfa4 filter vss sky130_fd_pr__res_high_po w=0.35 l=200
xcfa filter vss sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7
xrfb0 filter rfb1 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrfb1 rfb1 rfb2 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrfb2 rfb2 rfb3 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrfb3 rfb3 rfb4 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrfb4 rfb4 mean vss sky130_fd_pr__res_high_po w=0.35 l=200
xcfb mean vss sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7

* first stage pair, large for matching
xm1 pa out tail1 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm2 pb vpk tail1 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58

* first stage loads, diodes at W/L = 0.5 for a gain of about 3.5
* These set most of the detector offset, so they are 32 um2 (1.9 mV of Vth
* sigma each). At W=6 L=12 VPK lagged the 2 MHz peak by 6 mV more.
xpd1 pa pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpd2 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* second stage pair, 1.5 uA a side
xm3 qa pb tail2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4 qb pa tail2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* second stage loads, cross pair at 0.6 of the diode
xpd3 qa qa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd4 qb qb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpx3 qa qb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98
xpx4 qb qa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98

* charge device, a copy of the qa diode, 2 uA at full drive
* The hold and comparator capacitors take 6 pF during a sample, and at half
* this size VPK settled 2.6 mV below a 2 MHz peak at tt.
xpc vpk qa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold capacitor, 4 pF, droop about 2 mV/us with the bleed
xch vpk vss sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7

* bleed, two units in series for 1/12 of the reference
* The units match the diode because long nfets of unequal length carry
* twice the current their ratio predicts in this PDK. The switch opens the
* bleed during clear, because the bleed would otherwise pull the mean node
* about 15 mV down through the filter.
xnbl1 vpk nl bleed1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnbl2 bleed1 nl bleed2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnbls bleed2 clear_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clear inverters
xclrn clear_n clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclrp clear_n clear vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclrbn clear_b clear_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclrbp clear_b clear_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* hold the charge device off while clear is high
* With the charge device driven, the clear switch fought the loop and VPK
* jumped far above the peak at release.
xoff qa clear_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clear vpk to the mean of out, never to vcm
xclearn vpk clear_b mean vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclearp vpk clear_n mean vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimated wire loads
cw_clear_n clear_n vss 2f
cw_clear_b clear_b vss 1f
cw_nb nb vss 3f
cw_nl nl vss 3f
cw_tail1 tail1 vss 4f
cw_tail2 tail2 vss 2f
cw_bleed1 bleed1 vss 1f
cw_bleed2 bleed2 vss 1f
cw_bref1 bref1 vss 1f
cw_bref2 bref2 vss 1f
cw_bref3 bref3 vss 1f
cw_bref4 bref4 vss 1f
cw_bref5 bref5 vss 1f
cw_bref6 bref6 vss 1f
cw_bref7 bref7 vss 1f
cw_pa pa vss 3f
cw_pb pb vss 3f
cw_qa qa vss 3f
cw_qb qb vss 3f
cw_rfa1 rfa1 vss 2f
cw_rfa2 rfa2 vss 2f
cw_rfa3 rfa3 vss 2f
cw_rfa4 rfa4 vss 2f
cw_filter filter vss 3f
cw_rfb1 rfb1 vss 2f
cw_rfb2 rfb2 vss 2f
cw_rfb3 rfb3 vss 2f
cw_rfb4 rfb4 vss 2f

.ends peakdet
