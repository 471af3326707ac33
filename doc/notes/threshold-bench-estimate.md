# Threshold bench: growth-rate estimate

The threshold bench kicks Y from the operating point and fits the envelope growth of two codes, then of two codes around the first estimate. In the first 40-seed run, 4 seeds stopped with an error, because a decaying record at 1.0 MHz gave too few crossings to measure its frequency. The frequency is now taken from the peak times, and the 1.5 MHz threshold, the figure that the row judges, is found first.

The kick was then raised from 10 uV to 100 uV on Y, because a record that decays from 10 uV soon sinks to the solver's 1 uV voltage tolerance, and the fit starts at 3 us so that the faster loops rung by the kick have died away. Four seeds (12, 29, 34 and 39) still decay at every code tried, and their rates do not follow a line in code, so their estimates run to -10.7 and 50.1. The other 36 read 7.9 to 23.7. Whether those four seeds really have no threshold inside the bank, or the estimate fails on them, is not settled yet. A bench that steps the code until the growth changes sign would answer it.
