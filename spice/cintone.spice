* cintone analog top

.subckt cintone vdd vss vc vcb ibias vthl vthh en code0 code1 code2 code3 code4 sel sample latch clear out cmp

* Every logic input meets the local inverters of its block first, so the
* calibration logic drives small gates only.

* bias and common mode
xbias ibias en ib_cfoa ib_vcm ib_peak ib_comp vdd vss bias
xvcm en vcm ib_vcm vdd vss vcm

* oscillator
xcore x x y z out out vc vcb vcm ib_cfoa en vdd vss osc_core
xcaps y z vss osc_caps
xbank x code0 code1 code2 code3 code4 vdd vss c3bank

* amplitude detection, referred to the mean of out
xpeak out vpk clear mean ib_peak vdd vss peakdet
xcomp vpk mean vthl vthh sel sample latch cmp ib_comp vdd vss comp

* estimated wire loads, longer nets across the macro
cw_vcm vcm vss 20f
cw_out out vss 15f
cw_vpk vpk vss 5f
cw_mean mean vss 5f

.ends cintone
