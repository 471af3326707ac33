# Second oscillation state above the expander's range

## Symptom
The threshold bench first ran its amplitude points from a kick of about 30 mV at Y. At ss_cold, seed 3 then held 164.5 mV at code 17, only 2.6 codes above its threshold, and seed 2 held 199.4 mV at code 19, where seed 1 held 90.5 mV (`signoff sim signoff/cintone.toml threshold --corner ss_cold --samples 40`, first three seeds). In the calibration bench at ff_hot the settle run, started one code above the search's code, landed at 238 mV and tracking could not bring it back (clean-clone CI of 361a56b).

## Cause
The common source of the two expander devices (cs) is held by an nmos follower, which can only source current, over a bleed of 6 uA. Both expander devices sink into cs. Once their peaks pass the bleed, the follower cuts off, cs is pumped up towards the peaks and holds there on its capacitance, and both devices conduct less. The expander's conductance then falls as the amplitude grows, and above that amplitude only the X stage's class-A limit holds the oscillation: a second, large state.

This was confirmed on the expander bench (benches/expander.sp) run in a scratch copy with Z driven at 20 to 300 mV (schematic, one run per corner, not kept in the project). With the 6 uA bleed the conductance peaked at 24.6 uS near 130 mV at ss_cold and 22.6 uS near 160 mV at ff_hot, then fell to 15.5 to 18 uS at 300 mV, while cs swung from 0.36 to 0.74 V. The down device's mirror (pmos W = 4) also saturated near 6 uA, which made the current at Z lopsided (-3.6 and +5.4 uA peaks at 300 mV).

## Fix
The bleed is 20 uA (W = 4 at L = 2 on the 10 uA reference, W = 2), the follower W = 24 so its 1/gm stays small at that current, and the down mirror W = 8. On the same scratch bench the conductance now rises to 46.6 uS at 200 mV at ss_cold and 37.9 uS at 250 mV at ff_hot, and cs moves by 0.11 V at most up to 200 mV. A scratch command bench (kicked runs at codes 16 to 31, VC 1.45 V, 80 us each, schematic, not kept in the project) then gave at ff_hot 45.7, 81.2, 108.8 and 135.0 mV at codes 20, 24, 28 and 31, where the old expander gave 49.0, 95.4, 252.6 and 256.2 mV; at ss_cold code 31 now holds 159 mV (221.9 mV before) and at tt 135 mV (229.0 mV before). There is one state at every code run. The bleed costs 14 uA of supply current.

The threshold bench's small kick and the note on it stay until its 40 seeds have run with the new expander.
