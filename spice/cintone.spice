* cintone analog top

.subckt cintone vdd vss vc vcb ibias vthl vthh en code0 code1 code2 code3 code4 sel sample latch out cmp

* logic inputs
xben en enable vdd vss inbuf
xbc0 code0 bank0 vdd vss inbuf
xbc1 code1 bank1 vdd vss inbuf
xbc2 code2 bank2 vdd vss inbuf
xbc3 code3 bank3 vdd vss inbuf
xbc4 code4 bank4 vdd vss inbuf
xbsel sel select vdd vss inbuf
xbsample sample sampling vdd vss inbuf
xblatch latch latching vdd vss inbuf

* bias and common mode
xbias ibias enable ib_cfoa ib_vcm ib_peak ib_comp vdd vss bias
xvcm enable vcm ib_vcm vdd vss vcm

* oscillator
xcore x y z out vc vcb vcm ib_cfoa vdd vss osc_core
xcaps y z vss osc_caps
xbank x bank0 bank1 bank2 bank3 bank4 vdd vss c3bank

* amplitude detection
xpeak out vpk ib_peak vdd vss peakdet
xcomp vpk vcm vthl vthh select sampling latching cmp ib_comp vdd vss comp

* estimated wire loads, longer nets across the macro
cw_vcm vcm vss 20f
cw_out out vss 15f
cw_vpk vpk vss 5f

.ends cintone
