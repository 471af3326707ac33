# Gain-node wiring and box fill of the drawn core

With the core drawn in tiers at 132.6 x 222.3 um, the extracted X buffer loop had 46.6 degrees of phase margin at ss_cold against 54.6 degrees on the schematic, and the follower 46.8 against 51.6. The X buffer's input pair sat at the right end of its tier while its mirror load, gain resistor and output sinks sat at the left end of the tier above, so g_x and d1_x each ran about 100 um along a shared channel and carried 31 and 27 fF. The box was 67.5% empty, and about 100 um of its height was routing channels.

Each input pair is now flipped and placed straight above its own nmos row, in the tier next to the VCR rows, so the gain node, the mirror node, the gain resistor heads and the output gates meet in one short stretch of the channel between the two. Each nmos row is ordered so that the gain node, which is the more sensitive of the two, does not span the resistor, and the follower's resistor is folded in 12 segments rather than 16 to shorten the mirror node's track. Pieces in a row are aligned to its inner edge, so drain and gate straps sit next to the channel whatever the height of the resistor beside them. The quiet nets keep the lowest lanes of the channel, and other tracks stay 4 um clear of them on their own lane and on the lane above.

Tracks of other nets now run over the rows on metal 3, in the half of each tier that faces their channel, and the channel holds only what does not fit there. Rows that carry a quiet net and the MIM plates are kept clear of these tracks. Because stubs can then cross rows, the stub plan is shared by all channels. The DC loop's pmos row and the expander's resistors stand in a column beside the MIM capacitors, the expander's load resistors are folded in 14 segments so the column matches the MIM's height, and the area count merges overlapping boxes.

| Net | Before (fF) | After (fF) |
|---|---|---|
| g_x | 31.3 | 14.3 |
| d1_x | 27.5 | 13.8 |
| g_f | 15.4 | 9.7 |
| d1_f | 14.6 | 11.5 |
| x | 46.9 | 15.0 |
| z | 122.6 | 100.6 |
| w | 87.5 | 75.9 |

The loop figures below are from `signoff sim signoff/cintone.toml loop --corner tt,ss_cold,ff_hot --samples 0 -j 1`, with `--schematic` for the last column.

| Figure | Corner | Before | After | Schematic |
|---|---|---|---|---|
| xbuffer_pm_deg | tt | 48.66 | 52.25 | 56.07 |
| xbuffer_pm_deg | ss_cold | 46.62 | 50.44 | 54.59 |
| xbuffer_pm_deg | ff_hot | 53.15 | 56.57 | 59.96 |
| follower_pm_deg | tt | 50.61 | 53.12 | 55.80 |
| follower_pm_deg | ss_cold | 46.78 | 49.21 | 51.56 |
| follower_pm_deg | ff_hot | 56.20 | 58.75 | 61.67 |
| xbuffer_lag_ns | tt | 13.15 | 12.57 | 12.77 |
| xbuffer_lag_ns | ss_cold | 12.91 | 12.47 | 12.87 |
| xbuffer_lag_ns | ff_hot | 14.94 | 14.25 | 14.22 |
| follower_lag_ns | tt | 4.678 | 4.678 | 4.57 |
| follower_lag_ns | ss_cold | 3.674 | 3.666 | 3.54 |
| follower_lag_ns | ff_hot | 6.540 | 6.554 | 6.49 |

The follower's margin at ss_cold moves by about 0.4 degrees per fF on g_f and less on d1_f. A gate strap lifted 1 um further from the drain strap in both input pairs changed neither node by more than 0.1 fF, so it was not kept.

The box is now 110.4 x 145.4 um with 9533 um2 of devices and rings, 40.6% empty, short of the third aimed at. What is left is mostly the channel between the pairs and their nmos rows (8.4 um), which carries Z, W and Y across the whole width beside the quiet lanes, the channel below the MIM tier (11 um), where the bias and DC loop nets gather, and the deep n-well clearances around the VCR nfets. Moving Z, W and Y over the pair rows would shorten the first channel but put those tracks over the gain nodes' straps.
