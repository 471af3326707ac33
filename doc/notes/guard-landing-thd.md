# Landing THD with the guarded search

The guarded search was meant to bring the landing THD down by ending low instead of on the first trial inside the window. Over the 40 mismatch seeds at ss_cold it does not.

The seeds bench (`signoff sim signoff/cintone.toml seeds --corner ss_cold --samples 40 -j 2 --out build/work/seeds40`, FSM built with GUARD = 2) calibrates all 40 draws:

| Figure, 40 seeds at ss_cold, model | First trial inside the window | Guarded search |
|---|---|---|
| calibrated code | 13 to 19, mean 18.3 | 14 to 21, mean 18.9 |
| codes above threshold | 3 to 9 for the 31 seeds on code 19 | 3.9 to 7.7, mean 5.8 |
| calibrated true peak | 55.3 to 85.3 mV | 65.6 to 84.3 mV, mean 73.7 mV |
| THD at the calibrated peak | 1.70 to 6.47%, mean 3.29% | 1.73 to 6.47%, mean 3.41%, 22 seeds above 3% |

The first column comes from the README's figures of the clean-clone CI run and from finding P2 of the design review (section "Review of the built design"). The lowest code that reads VTHL (57 mV at the comparator) already lies about 4 to 6 codes above threshold at ss_cold, because the expander's rest effect is about two codes and its slope near the window 5.5 to 10.8 mV a code. The guard then adds two more. The model bench at ss_cold asks for a guard of one code only (a rise of 0.33 code from 1.5 to 2.2 MHz), which would take one code off every seed. A lower landing needs a lower VTHL or a steeper amplitude law near threshold; the search alone cannot give it.

No fix yet.
