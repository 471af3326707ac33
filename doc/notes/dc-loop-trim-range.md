# DC loop trim at the end of its range at one seed

## Symptom
In the threshold bench over the 40 seeds at ss_cold (clean-clone CI of 2135c2a), seed 17 rests with OUT 19.6 mV above VCM, and the detector alone reads 12.8 mV above the true peak there. The other 39 seeds rest within -3.2 to +5.4 mV.

## Cause
A scratch probe (kicked runs at VC = 1.44 V, code 8, the first 18 seeds at ss_cold, not kept in the project) read the DC loop's output, the gate of its trim sink. Over those seeds it sits at 0.68 to 1.54 V of the 1.62 V supply. At seed 17 it is at 1.54 V, within 80 mV of the rail. There the trim sink cannot take more current, and the rest of Z's DC error shows on OUT. The trim is one-sided: a fixed 2 uA source against a sink of up to about 6 uA at ss_cold. Its centre, near 1.1 V, leaves less range above than below.

## Fix
None yet. The trim's range is to be widened or centred, for example by a larger trim sink or a smaller fixed source, with the DC loop's crossover checked again. The reading error row is met at every seed, because the window bench drives OUT's net with a known sine. The case stays in the pending list as dc_loop_range.
