cintone start-up at the high-gain code, from enable and from rest

* supplies and references, through their specified source impedances
vsup vsup 0 {vdd}
rsup vsup vdd 1
vvc vcs 0 1.5 ac 1
rvc vcs vc 1k
vvcb vcbs 0 {vdd-1.5}
rvcb vcbs vcb 1k
ibias 0 ibias 10u
rbias ibias 0 10meg
vthl vthls 0 0.057
rthl vthls vthl 1k
vthh vthhs 0 0.090
rthh vthhs vthh 1k

* enable at 2 us, 1 ns edge through 50 Ohm (en0 = 1 starts enabled)
.param en0=1 kick=0
ven ens 0 pwl(0 {en0*vdd} 2u {en0*vdd} 2.001u {vdd})
ren ens en 50

* kick of Y at 2 us, for the start from the enabled operating point
ikick 0 xdut.y pulse(0 {kick} 2u 1n 1n 50n 1)

* code held at 31, comparator and detector clear idle
vhi hi 0 {vdd}
rhi hi codes 50
vlo lo 0 0
rlo lo idle 50

xdut vdd 0 vc vcb ibias vthl vthh en codes codes codes codes codes idle idle idle idle out cmp cintone

* output load
cload out 0 10p
rload out 0 100k

.include spice/cintone.spice

.control
* noise of OUT at the enabled operating point, 10 kHz to 100 MHz
noise v(out) vvc dec 20 10k 100meg
setplot noise2
print onoise_total
* kick Y by that much through C2 (5.06 pF) in 50 ns, and start from rest
let kick_a = onoise_total * 5.06e-12 / 50e-9
print kick_a
alterparam kick = $&kick_a
reset
save v(out) v(xdut.vcm)
tran 5n 60u 0 5n
wrdata startup_rest.txt v(out) v(xdut.vcm)

* start from enable
alterparam en0 = 0
alterparam kick = 0
reset
tran 5n 60u 0 5n
wrdata startup_out.txt v(out) v(xdut.vcm)
.endc
.end
