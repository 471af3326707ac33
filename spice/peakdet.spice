* Peak detector
.subckt peakdet out vpk clear vcm ib vdd vss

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

* first stage tail, 2 uA
xnt1a tail1 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnt1b tail1 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second stage tail, 1 uA
xnt2 tail2 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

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

* first stage pair, wide lvt so the tail keeps 0.25 V at ss
xm1 pa out tail1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 pb vpk tail1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* first stage loads, cross pair at 0.6 of the diode for a gain of about 4
xpd1 pa pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd2 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpx1 pa pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
xpx2 pb pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78

* second stage pair, 0.5 uA a side
xm3 qa pb tail2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 qb pa tail2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* second stage loads, L=1 to keep the off leakage of the charge device low at ff_hot
xpd3 qa qa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd4 qb qb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpx3 qa qb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xpx4 qb qa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98

* charge device, half the qa diode, 0.5 uA at full drive
xpc vpk qa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold capacitor, 1.94 pF, droop about 4 mV/us with the bleed
xch vpk vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* bleed, two units in series for 1/12 of the reference
* The units match the diode because long nfets of unequal length carry
* twice the current their ratio predicts in this PDK.
xnbl1 vpk nl bleed1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnbl2 bleed1 nl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clear, holds VPK at VCM while the logic waits for start-up
* The start-up transient of the bias and the loop charges the hold capacitor to
* near vdd, and the bleed would need 250 us to bring it back.
xclrn clear_n clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclrp clear_n clear vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclrbn clear_b clear_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclrbp clear_b clear_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* Two long devices, about 300 kOhm, so that VCM never sees the hold capacitor
* switched in or out (a 1 W/L switch made VCM ring by 300 mV at release).
xclear vpk clear_b clearmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclear2 clearmid clear_b vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimated wire loads
cw_clear_n clear_n vss 1f
cw_clear_b clear_b vss 1f
cw_clearmid clearmid vss 1f
cw_nb nb vss 3f
cw_nl nl vss 3f
cw_tail1 tail1 vss 2f
cw_tail2 tail2 vss 2f
cw_bleed1 bleed1 vss 1f
cw_bref1 bref1 vss 1f
cw_bref2 bref2 vss 1f
cw_bref3 bref3 vss 1f
cw_bref4 bref4 vss 1f
cw_bref5 bref5 vss 1f
cw_bref6 bref6 vss 1f
cw_bref7 bref7 vss 1f
cw_pa pa vss 2f
cw_pb pb vss 2f
cw_qa qa vss 2f
cw_qb qb vss 2f

.ends peakdet
