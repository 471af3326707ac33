# d_cosim time reversal in the band runs at ff_hot

## Symptom
In the clean-clone CI run of 7a8730c, band_low and band_high at ff_hot stopped with `Error: time reversal (0.000106501999->0.000106501845) in Icarus Shim VPI!`. Both runs share the same search up to the first VC step, and both printed this once, 104.5 us after enable. The ngspice runs themselves had run to their end; the bench fixture had read the line as fatal, because it holds every line with the word error to be one.

## Cause
d_cosim's Icarus shim prints this line when ngspice rejects a time step after the logic has already advanced to it. The logic cannot go back, so it carries on from the later time, and its next events are late or early by at most the rejected step, here 0.154 ns. ngspice does not stop. Whether a run meets it depends on the time steps that the analog solver takes, which is why the calibration's search at ff_hot, whose deck differs by the record timer, did not.

## Fix
The bench fixture reads each such line and the size of its step, prints how many there were and the largest, and fails the run only when a step is larger than 1 ns, a thousandth of the 1 us clock, because then the logic's timing would no longer be that of the clock. Every other line with the word error is still fatal. tests/test_fixture.py checks the reading of the line.
