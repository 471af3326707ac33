# Reading path: the tracking cadence reads low at ff_hot

Symptom: the window bench meets the reading error row with checks back to back every 3 us at one threshold, which is the search's cadence. In tracking, and at the VTHH judgement after the guard, the FSM changes SEL before each check and spends a setup clock on it, so a check comes every 4 us. Runs outside the project's benches, with OUT driven by a sine through 100 Ohm into its load and the comparator phased with a check every 4 us, read the level low at ff_hot, by more than 7 mV in most cases and most at 2.0 MHz. The same runs with a check every 3 us stayed within the row, and tt stayed within it at both cadences. No bench of the project reads at 4 us yet, so the project has no figure of its own for this case.

Cause: in those runs the detector's mean node settled well above OUT's own mean with a check every 4 us, and close to it with one every 3 us, so VPK minus the mean, which the comparator sees, read the amplitude low. What moves the mean node with the check's spacing was not studied.

Effect: a reading that is low puts both decisions at a higher true amplitude, so VTHH is passed later. No specification row is judged at this cadence. The project's own row reading_error_corners fails at ff_hot for tracking (pending reading_error_tracking).

Fix: none yet. A window bench with the FSM's tracking phases would give the project its own figure first. Tracking checks at the search's 3 us, without the setup clock, might put tracking where the window bench measures. It was not tried.
