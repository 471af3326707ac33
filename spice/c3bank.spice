* Switched C3 bank

* ten units in parallel, for the fixed part
.subckt c3bank_ten top bottom
xunit0 top bottom sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xunit1 top bottom sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xunit2 top bottom sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xunit3 top bottom sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xunit4 top bottom sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xunit5 top bottom sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xunit6 top bottom sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xunit7 top bottom sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xunit8 top bottom sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xunit9 top bottom sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
.ends c3bank_ten

.subckt c3bank x code0 code1 code2 code3 code4 vdd vss

* Every capacitor is the same 0.15 pF unit (8.51 x 8.51 um) so that the fixed part and
* the code steps track over the MIM spread. One code is 1.15% of C3 at threshold.

* fixed part, 63 units (9.45 pF)
* Each unit moves the start-up threshold by about one code. The count puts the
* thresholds near 10, 16 and 21 at ss_cold, tt and ff_hot, so that the lowest
* code reaching VTHL plus the guard stays inside the bank for the mismatch
* spread at every corner. The off sections still leave about 0.1 pF at code 0
* through their switch and plate parasitics.
xfixed0 x vss c3bank_ten
xfixed1 x vss c3bank_ten
xfixed2 x vss c3bank_ten
xfixed3 x vss c3bank_ten
xfixed4 x vss c3bank_ten
xfixed5 x vss c3bank_ten
xsingle0 x vss sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xsingle1 x vss sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xsingle2 x vss sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51

* code4 section, 16 units
xcap4_0 x plate4 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xcap4_1 x plate4 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xcap4_2 x plate4 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xcap4_3 x plate4 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xcap4_4 x plate4 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xcap4_5 x plate4 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xcap4_6 x plate4 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xcap4_7 x plate4 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xcap4_8 x plate4 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xcap4_9 x plate4 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xcap4_10 x plate4 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xcap4_11 x plate4 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xcap4_12 x plate4 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xcap4_13 x plate4 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xcap4_14 x plate4 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xcap4_15 x plate4 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
* bottom-plate switch, about 150 Ohm at ss_cold, so omega Ron C = 0.005 at 2 MHz
xswitch4 plate4 gate4 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* local driver, minimum size to keep the code pin load near 2 fF
xinvn4a code4_n code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp4a code4_n code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn4b gate4 code4_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp4b gate4 code4_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* code3 section, 8 units
xcap3_0 x plate3 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xcap3_1 x plate3 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xcap3_2 x plate3 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xcap3_3 x plate3 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xcap3_4 x plate3 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xcap3_5 x plate3 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xcap3_6 x plate3 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xcap3_7 x plate3 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
* bottom-plate switch, scaled with the section
xswitch3 plate3 gate3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* local driver, minimum size to keep the code pin load near 2 fF
xinvn3a code3_n code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp3a code3_n code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn3b gate3 code3_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp3b gate3 code3_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* code2 section, 4 units
xcap2_0 x plate2 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xcap2_1 x plate2 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xcap2_2 x plate2 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xcap2_3 x plate2 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
* bottom-plate switch, scaled with the section
xswitch2 plate2 gate2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* local driver, minimum size to keep the code pin load near 2 fF
xinvn2a code2_n code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp2a code2_n code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn2b gate2 code2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp2b gate2 code2_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* code1 section, 2 units
xcap1_0 x plate1 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xcap1_1 x plate1 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
* bottom-plate switch, scaled with the section
xswitch1 plate1 gate1 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
* local driver, minimum size to keep the code pin load near 2 fF
xinvn1a code1_n code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp1a code1_n code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn1b gate1 code1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp1b gate1 code1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* code0 section, 1 unit
xcap0_0 x plate0 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
* bottom-plate switch, scaled with the section
xswitch0 plate0 gate0 vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
* local driver, minimum size to keep the code pin load near 2 fF
xinvn0a code0_n code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp0a code0_n code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn0b gate0 code0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp0b gate0 code0_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* estimated wire loads
* Each plate net carries about 2.2 fF a unit of met3 bottom plate to substrate plus
* its routing.
cw_plate4 plate4 vss 40f
cw_plate3 plate3 vss 22f
cw_plate2 plate2 vss 13f
cw_plate1 plate1 vss 8f
cw_plate0 plate0 vss 6f
cw_code4_n code4_n vss 1f
cw_gate4 gate4 vss 3f
cw_code3_n code3_n vss 1f
cw_gate3 gate3 vss 3f
cw_code2_n code2_n vss 1f
cw_gate2 gate2 vss 2f
cw_code1_n code1_n vss 1f
cw_gate1 gate1 vss 2f
cw_code0_n code0_n vss 1f
cw_gate0 gate0 vss 2f

.ends c3bank
