# FSM flow: hold repair driven by the setup uncertainty

The first run of the FSM through the OpenROAD flow came out with 104 delay cells (sky130_fd_sc_hd__dlygate4sd3_1) among 652 logic cells, almost two for every flip-flop. They sat on register-to-register paths and on the CMP and output paths, and added about 2.4 ns to the CMP path at the slow corner.

## Cause

The constraints set a clock uncertainty of 0.5 ns without `-setup`, so it applied to the hold checks as well. At the fast corner a flip-flop's clock-to-Q delay and one gate take about 0.3 ns, less than 0.5 ns plus the flow's hold margin of 0.1 ns, so almost every short path needed padding.

## Fix

The uncertainty is split. Setup keeps 0.5 ns for the jitter of the on-chip clock source, and hold takes 0.1 ns, because both ends of a hold check see the same clock edge and only the skew estimate is uncertain.

## Results

The second run (`make flow`) has 556 logic cells and no delay cell. Its figures, with one corner loaded and the 5% derate applied, are in the table. The first run also repaired against the ss view at 100 C (see "FSM flow: the slowest sky130hd view is the cold one"), so its slow figures are timed on the final view at -40 C.

| Figure | First run | Second run |
|---|---|---|
| Setup slack, slow (ns) | 2.03 | 4.59 |
| Hold slack, slow (ns) | 1.22 | 0.32 |
| Setup slack, fast (ns) | 7.61 | 8.43 |
| Hold slack, fast (ns) | 0.10 | 0.10 |
| Detailed-route violations | 0 | 0 |
