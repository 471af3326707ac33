# Control range stated as VC - VDD/2

## Symptom
The control range was 1.35 to 1.50 V, fitted to the three locked corners. Calibrations at supplies and temperatures between them missed 1.0 MHz (1.20 and 1.24 MHz at 1.35 V) or 2.0 MHz (1.74 MHz at 1.50 V), or the held code stopped inside the range. With the resistors at equal gate drive and a lower W/L the band moved up to about 1.45 to 1.56 V, so the old range missed at every corner.

## Cause
The conductance follows 2 VC - VDD, so at a fixed VC the band moves by half of any change of VDD, and with the thresholds' drift over temperature and process. A kicked sweep at codes 20 and 31 over VC - VDD/2 = 0.40 to 0.80 V (a scratch command bench on the extracted core, not kept in the project) put 1.0 MHz near 0.45 V at ff_hot and 2.0 MHz near 0.78 V at ss_cold. Below about 0.5 MHz no code holds an oscillation, because the expander's rest conductance (about 3 uS) is then a large part of R1's.

## Fix
The control is stated as VC - VDD/2 from 0.45 to 0.80 V at every supply and temperature. The benches that need a VC near the band take it from VDD/2 as well (the law points of the threshold bench, the start-up fallback, the model's VCR table, the loop decks). The calibration sweeps the whole stated range with the code held. At an end where the held code stops, it raises the code as the FSM's tracking would, by the lowest code that holds there. Where no code holds, as at the low end at ss_cold, it reads the tuning figure at the nearest point of the range that oscillates and prints the dead span (dead_low_v, dead_high_v).

## Still open
The high end sits at VC = 1.61 V at ss_cold, 10 mV under VDD, closer than the 40 mV aimed at; at 0.78 V the calibrated code ran at 2.04 MHz there, 2% above the limit. A lower W/L raises VC further, and a higher W/L raised each resistor's own HD2 to 1.65% at ss_cold (pfet/nfet 5.8, W/L 1.2 times below the first cut, vcr_hd bench). The low end of the range does not oscillate at ss_cold.
