# FSM flow: the slowest sky130hd view is the cold one

The flow repairs the FSM at a slow and a fast corner, each from one Liberty view of the kit. The ss view at 100 C and 1.60 V was taken first as the slow one, since it is the usual choice. On the routed FSM it was not the worst view.

| View | Worst setup slack (ns) | Worst hold slack (ns) |
|---|---|---|
| ss, 100 C, 1.60 V | 2.71 | 1.24 |
| ss, -40 C, 1.60 V | 2.03 | 1.22 |
| ff, 100 C, 1.95 V | 7.60 | 0.12 |
| ff, -40 C, 1.95 V | 7.61 | 0.10 |

## Cause

At 1.60 V the threshold voltage is a large part of the supply, and its rise at low temperature outweighs the gain in mobility. The cells are then slower when cold (temperature inversion), and the ss view at 100 C misses the worst case by about 0.7 ns on the worst path (CMP to floor_stale, 10 ns bound).

## Fix

The flow takes ss at -40 C and 1.60 V as its slow view, which also lies closer to the product's slow corner (0 C, 1.62 V). The fast view stays ff at -40 C and 1.95 V, which gives the lower hold slack of the two ff views at 1.95 V.
