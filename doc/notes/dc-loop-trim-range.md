# DC loop trim at the end of its range at one seed

## Symptom
In the threshold bench over the 40 seeds at ss_cold (clean-clone CI of 2135c2a), seed 17 rests with OUT 19.6 mV above VCM, and the detector alone reads 12.8 mV above the true peak there. The other 39 seeds rest within -3.2 to +5.4 mV.

## Cause
A scratch probe (kicked runs at VC = 1.44 V, code 8, the first 18 seeds at ss_cold, not kept in the project) read the DC loop's output, the gate of its trim sink. Over those seeds it sits at 0.68 to 1.54 V of the 1.62 V supply. At seed 17 it is at 1.54 V, within 80 mV of the rail. There the trim sink cannot take more current, and the rest of Z's DC error shows on OUT. The trim is one-sided: a fixed 2 uA source against a sink of up to about 6 uA at ss_cold. Its centre, near 1.1 V, leaves less range above than below.

## Fix
The same 40 draws were solved for their operating point alone (code 8, VC = 1.40 V, a scratch `op` deck per seed on the cells that the threshold bench simulates, not kept in the project). On the extracted core the trim gate sat at 0.71 to 1.56 V (mean 1.14 V, sigma 0.17 V), on the schematic at 0.75 to 1.52 V. Through the trim device's own curve at ss_cold that is 0.2 to more than 8.5 uA of sink against the 2 uA fixed source, a need of about -2 to +7 uA, centred near +1 uA rather than on the preset.

The fixed source is now 4 uA and the trim device W = 1 (2.4 times the old), which sinks about 13 uA with its gate 0.27 V under the rail at ss_cold. The preset diode runs at the trim device's density for 4 uA at a third of the current. The larger trim gm would raise the loop's crossover about 2.7 times, so the OTA tail is twelve series units (about 27 nA) instead of six, and the crossover stays near 15 kHz. On the schematic the 40 draws then put the trim gate at 0.81 to 1.24 V (mean 1.02 V, sigma 0.07 V), at least 0.38 V from either rail, with OUT's rest offset within -2.8 to +2.7 mV. The fixed source and the larger trim current add about 3 uA to the supply.

The threshold bench now prints each seed's trim gate (trim_gate_v) and its distance from the nearer rail (trim_headroom_v), and the project row dc_loop_trim_headroom holds that distance to 150 mV or more over the 40 seeds at ss_cold.
