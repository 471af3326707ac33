cintone start-up from rest at the high-gain code

* supplies and references, through their specified source impedances
vsup vsup 0 {vdd}
rsup vsup vdd 1
vvc vcs 0 1.5
rvc vcs vc 1k
vvcb vcbs 0 {vdd-1.5}
rvcb vcbs vcb 1k
ibias 0 ibias 10u
rbias ibias 0 10meg
vthl vthls 0 0.057
rthl vthls vthl 1k
vthh vthhs 0 0.090
rthh vthhs vthh 1k

* enable at 2 us, 1 ns edge through 50 Ohm
ven ens 0 pwl(0 0 2u 0 2.001u {vdd})
ren ens en 50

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
save v(out) v(xdut.vcm)
tran 5n 60u 0 5n
wrdata startup_out.txt v(out) v(xdut.vcm)
.endc
.end
