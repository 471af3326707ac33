# Comparator: preamplifier couplers move the mean node

The comparator was given a preamplifier ahead of the StrongARM latch. Its inputs are coupled from the held plates through 200 fF capacitors and zeroed during SAMPLE, so the latch offset is divided by the preamplifier gain and the preamplifier offset is stored. With the comparator alone on a held level the window bench found it within 0.6 mV of both thresholds at tt. The whole reading, however, came out 3.4 to 5.7 mV high, and the detector share of the error rose to +3.3 to +6.3 mV (`signoff sim signoff/cintone.toml window --corner tt --samples 0 -j 1 --out build/w_tt`).

The preamplifier gates (gp, gn) float between samples. In the operating point at the start of the run they sit at the level of the held input, 0.90 V at tt, while the zeroed level is the preamplifier drain, 1.12 V. The first SAMPLE pulls each gate to its drain, and the coupler carries that 0.22 V step onto its input plate. The bench runs its first two checks while CLEAR is high, so VPK is tied to the mean node then, and the charge lands on the mean node behind the filter of about 2 MOhm. In a single transient of the tt levels deck at 95.5 mV and 2 MHz (run with ngspice on a copy of the deck) the mean node sat 8.8 mV above the average of OUT during clear and was still 3.7 mV high at the deciding sample, 10 us after clear fell. With gp and gn started at the zeroed level (.ic on the same deck) the error at that point fell from 5.4 to 2.9 mV. The FSM never checks during clear, but the first check after power-up still dumps this charge onto VPK.

The couplers are now 50 fF and the preamplifier pair is W=2 L=0.5, so that its gate load does not divide the 50 fF down. The same transient gave 3.5 mV on the mean node during clear and a 3.2 mV error. Moving the negative coupling node off the threshold plate before the bottom plates move made no difference. Note that a weak leaker from each gate to its drain, tried to define the floating level, made the mean step worse (17 mV), because the junction leakage of the leaker set the gate level instead.
