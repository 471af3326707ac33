# Threshold below code 0 with a unity Z copy

With the Z copy at a ratio of 1, the oscillation condition needs about 20% less C3 than with the first cut's alpha of 0.81. The 77-unit fixed part put the threshold below code 0 at tt, so every code oscillated at the X stage's limit (230 to 250 mV, 14 to 28% THD).

Fix: the fixed part is 57 units (8.55 pF). The thresholds at 1.5 MHz are then 14.2, 11.7 and 17.7 at tt, ss_cold and ff_hot (`signoff sim signoff/cintone.toml threshold --corner CORNER --samples 0`).
