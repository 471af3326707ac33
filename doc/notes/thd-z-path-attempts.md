# THD after calibration on the Z path: attempts

The thd row asks for at most 3% after calibration at every corner. The first cut's three attempts on its limiter pair are in doc/notes/cfoa-limiter-reference.md. These are the attempts on the Z path (a cascoded copy of the X stage with a symmetric expander and a DC loop on OUT). Figures are from the calibration bench on the extracted core unless said otherwise.

## Attempt 1: the Z path as first built
Clean-clone CI of 361a56b: 1.99% at tt, 4.23% at ss_cold (79 mV) and 4.16% at ff_hot, where the settle run landed in the large state (238 mV).

## Attempt 2: one state at every code, the VCR pfets resized, VTHH lowered
- The expander's common source holds up to 20 uA, so there is no large state (doc/notes/expander-large-state.md).
- The VCR pfet halves are W = 17 (ratio 10.2), between the ratio that nulls HD2 at ss_cold and the one that nulls it at ff_hot (doc/notes/vcr-second-harmonic.md).
- VTHH is 85 mV in place of 90 mV, so the search lands about 5 mV lower.

Result (`signoff sim signoff/cintone.toml calib --corner CORNER --samples 0 -j 1`, one run per corner, and the same in the clean-clone CI of 2135c2a): 1.52% at tt (58 mV), 3.60% at ss_cold (74 mV) and 2.70% at ff_hot (68 mV). HD2 and HD3, taken again from the settle runs' waveforms with measure.waveform.harmonics: 0.25 and 1.49% at tt, 2.81 and 2.25% at ss_cold, 2.25 and 1.48% at ff_hot. ss_cold still misses, on its second harmonic.

## Attempt 3: VCR gates that follow the channel
If each VCR gate follows the mean of its two ends, the square term of both devices cancels. A resistor in series with each VCR's gate lets the gate-to-channel capacitance carry the channel's mean onto the gate. This was tried only on schematics, in a scratch copy (not kept in the project): a series resistor of 1, 5 and 20 MOhm, at ss_cold (VC = 1.423 V, codes 17 to 21) and ff_hot (VC = 1.4266 V, codes 21 to 25). HD2 at about 70 mV moved from 3.48% to 2.80 to 3.51% at ss_cold, and at ff_hot it rose from 2.38% to 2.49 to 2.86%. The gate follows the channel by less than the body factor requires, and the layout would need megohm resistors, so it was not kept.

## Where it stands
ss_cold misses at 3.60%, the best of the three attempts. The second harmonic comes from the VCR's square term, whose null moves with the corner and with VC. Routes not yet tried are a VCR whose bodies or gates are driven by a buffered mean of its ends, and a window placed lower at ss_cold.
