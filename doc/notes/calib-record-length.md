# Calibration bench: record end and run time

The first clean-clone run after the calibration bench was shortened failed at every corner right after the search: "window 0.00058 to 0.0006 s lies outside the record 0 to 0.0006 s". The record length was the float sum of the search and post-DONE times (500 us + 100 us = 0.0006000000000000001 s), and ngspice ended its record at 0.0006 s, so a measurement window that ends on the record length lay just past it. The band bench builds its dwell ends the same way.

Fix: both benches round the record length and the dwell ends to 1 ns, so the windows end exactly on the record.

Before that, the calibration bench ran two whole searches, a sweep after each and a settle run, and with every core busy it passed its 40-minute time-out at all three corners without a figure (`signoff sim signoff/cintone.toml calib --corner CORNER`, three corners at once beside other runs). It now runs one search, one sweep and one settle run at the corrected VC, about 22 minutes each in the clean-clone CI run. Its limit and that of band_low are 50 minutes, for margin on a busy machine.

## The search's stop condition
The search now stops 100 us after DONE or FAIL, through `stop when` on a timer node. The first version did not save that node, and ngspice, which evaluates a stop condition only on saved vectors, ran the whole record. It then printed `no such node` at every step, and the fixture failed the run. The node is now saved with the others.
