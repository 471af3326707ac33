cintone VCR matching: G(R1)/G(R2) of the drawn core's two resistors

* IB at VDD and EN low leave every amplifier device of the core off, so the
* current into Z is R1's alone (Z to VCM) and the current from W is R2's
* alone (W to Y). X, XFB and Y are held at VCM. Z and W move together by
* +-1 mV about VCM, and the difference of the two operating points takes the
* junction leakage out.
* The control is set as VC - VDD/2, the variable that the conductance follows.
* The rows hold mismatch at ss_cold, where 0.64 V gives about 1.0 MHz and
* 0.76 V about 2.2 MHz with C1 = C2 high, so the two points span its band.

vsup vdd 0 {vdd}
vcm vcm 0 {0.5*vdd}
vvc vc 0 {0.5*vdd+vcu}
vvcb vcb 0 {0.5*vdd-vcu}
vib ib 0 {vdd}
ven en 0 0
vx x 0 {0.5*vdd}
vy y 0 {0.5*vdd}
vz z 0 {0.5*vdd+dv}
vw w 0 {0.5*vdd+dv}
xcore x x y z w w vc vcb vcm ib en vdd 0 osc_core

.param vcu=0.64 dv=1m

.control
* conductances at VC - VDD/2 = 0.64 V
alterparam dv = 1m
reset
op
let iz = i(vz)
let iw = i(vw)
set iz_up = "$&iz"
set iw_up = "$&iw"
alterparam dv = -1m
reset
op
let g1 = ($iz_up - i(vz)) / 2e-3
let g2 = ($iw_up - i(vw)) / 2e-3
set g1_low = "$&g1"
set g2_low = "$&g2"

* and at 0.76 V
alterparam vcu = 0.76
alterparam dv = 1m
reset
op
let iz = i(vz)
let iw = i(vw)
set iz_up = "$&iz"
set iw_up = "$&iw"
alterparam dv = -1m
reset
op
let g1_high = ($iz_up - i(vz)) / 2e-3
let g2_high = ($iw_up - i(vw)) / 2e-3

* set variables carry the first point's figures across the plots that op makes
let g1_low_us = -$g1_low * 1e6
let g1_high_us = -g1_high * 1e6
let ratio_low_pct = ($g1_low / $g2_low - 1) * 100
let ratio_high_pct = (g1_high / g2_high - 1) * 100
print g1_low_us g1_high_us ratio_low_pct ratio_high_pct
.endc
.end
