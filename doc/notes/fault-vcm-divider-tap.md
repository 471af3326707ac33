# Planted fault: VCM buffer on the wrong divider tap

The model takes the conductance of R1 and R2 from osc_core alone, with VCM held at 0.48 of VDD by an ideal source, and C1 and C2 from osc_caps alone. Only the lag and the frequency pull are fitted to whole-circuit runs. A slip that moves VCM in the whole circuit is therefore invisible to the VCR law, and the model agreement row is the one that must catch it.

The planted fault connects the input of the VCM buffer to upper12, one unit above the ref tap of the 13 over 12 divider. VCM then sits at 13/25 of VDD (0.93 V at tt in place of 0.86 V). The pfet halves, which carry most of each VCR's conductance, get 72 mV more gate drive, and the nfet halves lose the same. The whole circuit then runs faster than the VCR law predicts, and the lag fit tries to take up the difference and cannot, because the missing conductance does not follow the form of a lag. At ff_hot the fitted lag points spread from -29 to +15 ns, and the model lies 17.2% below the transistors at 1.25 MHz and 10.9% above them at 1.9 MHz. The calibrated code still oscillates at both band ends and the search still ends with DONE, so the linearity and search figures are printed and met.

| Corner | f_err_pct, no fault | f_err_pct, fault | lin_err_pct, no fault | lin_err_pct, fault | search_ms, no fault | search_ms, fault |
|---|---|---|---|---|---|---|
| tt | 0.903 | 1.984 | 0.913 | 1.154 | 0.249 | 0.318 |
| ss_cold | 1.940 | 3.427 | 1.899 | 1.509 | 0.249 | 0.114 |
| ff_hot | 1.220 | 17.211 | 0.618 | 1.455 | 0.183 | 0.384 |

The limit of f_err_pct is 3%, so the row turns from met to missed at ss_cold and ff_hot. At tt the fault moves the agreement from 0.903 to 1.98% and stays inside the limit.

The fault columns come from the model bench in a copy of the tree with the patch applied (`signoff sim signoff/cintone.toml model --corner tt,ff_hot -j 2 --samples 0` and `--corner ss_cold -j 1`), after `make all`; the faults check of the clean-clone CI run named in the README gave the same 1.984 to 17.211%. The no-fault columns are the model rows of that CI run.

A fault one unit below the ref tap (lower1, VCM at 11/25 of VDD) was tried first, on an earlier model whose pull followed the amplitude alone, and rejected. It gave 12.2% at tt, but only 1.7% at ff_hot, where the lag fit absorbed it, and at ss_cold the fitted lag went negative and the bench stopped on a frequency that was not a number.

## Replaced
With VCM at half of VDD and the VCR's pfet W/L near equal K (5.8 times the nfet's), the conductance has almost no VCM term, and one divider unit moves it by about 1%, so the slip would no longer fail the model agreement row. The divider is now 12 over 12 and upper12 no longer exists, so the patch did not apply either. The model-moving circuit fault is now one pfet half of each VCR left out of the subcircuit and of the core's pmos row (tests/faults/vcr_pfet_half_missing.patch, build `make layout`, so LVS still matches). The pfet then carries half the nfet's K, the model's VCR law moves with the core, and each resistor's own second harmonic rises to 3.3, 4.0 and 2.6% at tt, ss_cold and ff_hot against the 1% of the row vcr_r1_hd2, which catches it (`signoff sim signoff/cintone.toml vcr_hd` on a patched copy of d325451, extracted core).
