* Logic input buffer

* Two inverters between the calibration logic and the analog blocks. The first
* presents one small gate to the driving cell, the second drives the block.
.subckt inbuf a y vdd vss

* input stage, minimum load on the logic
xn1 mid a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp1 mid a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* output stage, 1 ns edges into a few switch gates
xn2 y mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 y mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire loads
cw_mid mid vss 1f

.ends inbuf
