# CFOA bias devices and headroom

The first cut mirrored every current from a pfet_01v8 diode of W/L = 4/1. Its gate sat 1.26 V below vdd at typical, so the input pair tails kept 0.47 V at 1.8 V and nothing at 1.62 V with the input at 0.9 V. Every pmos current source is now a pfet_01v8_lvt of L = 1 um and about 3 um of width a microamp, which leaves about 0.11 V of overdrive, and the X and Z sources are cascoded so that their copies see equal drain voltages. The X stage source is W = 64 um instead of 60 um, because its cascoded drain sits lower than the diode it copies.
