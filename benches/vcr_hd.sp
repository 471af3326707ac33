cintone VCR distortion: each resistor's own HD2 and HD3 on the drawn core

* IB at VDD and EN low leave every amplifier device of the core off, as in
* the matching bench. Each resistor has one end at VCM (R1's Z to VCM, R2's
* W to Y with Y held there) and the other driven with 75 mV peak at 100 kHz.
* VC is set where R1 gives 47.7 uS (1.5 MHz with 5.06 pF), found at each
* corner from two sweeps of VC - VDD/2 with Z 2 mV apart, whose difference
* takes the junction leakage out. VCB follows VDD - VC throughout.

vsup vdd 0 {vdd}
vcm vcm 0 {0.5*vdd}
vhalf half 0 {0.5*vdd}
vvc vc half dc 0.6
evcb vcb 0 vdd vc 1
vib ib 0 {vdd}
ven en 0 0
vx x 0 {0.5*vdd}
vy y 0 {0.5*vdd}
vz z zdc dc 0 sin(0 75m 100k)
vzdc zdc vcm dc 1m
vw w vcm dc 0 sin(0 75m 100k)
xcore x x y z w w vc vcb vcm ib en vdd 0 osc_core

* Tie every node to ground through 1 TOhm. The unbiased amplifier leaves nodes
* floating, and each sweep point then fell back on gmin stepping (20 s a sweep
* at tt); the shunts add about 1 pA.
.option rshunt=1e12

.control
* find VC - VDD/2 for 47.7 uS, and for 78 uS (2.2 MHz with the MIM high)
dc vvc 0.35 0.85 10m
alter vzdc dc = -1m
dc vvc 0.35 0.85 10m
let g1 = (dc1.i(vz) - i(vz)) / 2e-3
let g1_us = -g1 * 1e6
meas dc vcu_47u7_v when g1_us=47.7 cross=1
meas dc vcu_78u_v when g1_us=78 cross=1
let vc_78u_v = vcu_78u_v + v(half)[0]
print vc_78u_v

* drive both resistors at that VC
alter vzdc dc = 0
alter vvc dc = vcu_47u7_v
tran 10n 30u 0 10n
fourier 100k i(vz) i(vw)
let r1_hd2_pct = 100 * fourier11[1][2] / fourier11[1][1]
let r1_hd3_pct = 100 * fourier11[1][3] / fourier11[1][1]
let r2_hd2_pct = 100 * fourier12[1][2] / fourier12[1][1]
let r2_hd3_pct = 100 * fourier12[1][3] / fourier12[1][1]
let r1_fundamental_ua = 1e6 * fourier11[1][1]
print r1_hd2_pct r1_hd3_pct r2_hd2_pct r2_hd3_pct r1_fundamental_ua
.endc
.end
