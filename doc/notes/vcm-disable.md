# VCM buffer: current while disabled

With EN low, vcm pulls its output to vss through a small NMOS clamp. In the first cut the PMOS shunt device of vcm_amp was supplied straight from vdd. With no ib current its gate floated low through the follower, so the shunt device fought the clamp: 113 uA at tt with VCM at 94 mV.

The shunt device is now supplied through a wide pfet_01v8_lvt whose gate is ib (xrail). It runs in triode with a few mV across it while enabled and opens when the ib current stops, because ib then rises to vdd. A first version with L=0.35 still leaked 3.9 uA at ff_hot through drain-induced barrier lowering. With L=1 the disabled current of vcm is 0.1 uA at ff_hot and below 1 nA at tt.
