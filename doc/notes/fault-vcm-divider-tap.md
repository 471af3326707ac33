# Planted fault: VCM buffer on the wrong divider tap

The model takes the conductance of R1 and R2 from osc_core alone, with VCM held at 0.48 of VDD by an ideal source, and C1 and C2 from osc_caps alone. Only the lag is fitted to whole-circuit runs. A slip that moves VCM in the whole circuit is therefore invisible to the VCR law, and the model agreement row is the one that must catch it.

The planted fault connects the input of the VCM buffer to upper12, one unit above the ref tap of the 13 over 12 divider. VCM then sits at 13/25 of VDD (0.93 V at tt in place of 0.86 V). The pfet halves, which carry most of each VCR's conductance, get 72 mV more gate drive, and the nfet halves lose the same. The whole circuit then runs faster than the VCR law predicts, by the most at the low end of the band, because there the pfets are closest to threshold. The lag fit tries to take up the difference and cannot, because the missing conductance does not follow the form of a lag. At tt the fitted lag points spread from 0.6 to 14 ns between 1 and 2 MHz (17 to 22 ns without the fault), and the model then misses the transistors at the three held-out VCs. The calibrated code still oscillates at both band ends and the search still ends with DONE, so the linearity and search figures are printed and met.

| Corner | f_err_pct, no fault | f_err_pct, fault | lin_err_pct, no fault | lin_err_pct, fault | search_ms, no fault | search_ms, fault |
|---|---|---|---|---|---|---|
| tt | 1.363 | 4.623 | 1.551 | 1.813 | 0.250 | 0.319 |
| ss_cold | 6.437 | 4.071 | 2.126 | 1.705 | 0.250 | 0.115 |
| ff_hot | 0.746 | 18.842 | 1.280 | 2.013 | 0.184 | 0.184 |

The limit of f_err_pct is 3%. Note that the clean core already misses it at ss_cold, where the model reads 4.7 to 6.4% below the transistors at all three VCs. The fault therefore turns the row from met to missed at tt and ff_hot only, until the agreement at ss_cold is restored.

Every figure comes from the model bench in a copy of the tree, with the patch applied for the fault columns:

    make rtl layout
    signoff sim signoff/cintone.toml model --corner CORNER -j 1 --samples 0 --out build/m

A fault one unit below the ref tap (lower1, VCM at 11/25 of VDD) was tried first and rejected. It gave 12.2% at tt, but only 1.7% at ff_hot, where the lag fit absorbed it, and at ss_cold the fitted lag went negative and the bench stopped on a frequency that was not a number.
