# Second oscillation state above the expander's range

The threshold bench first ran its amplitude points from a kick of about 30 mV at Y. At ss_cold, seed 3 then held 164.5 mV at code 17, only 2.6 codes above its threshold, and seed 2 held 199.4 mV at code 19, where seed 1 held 90.5 mV (`signoff sim signoff/cintone.toml threshold --corner ss_cold --samples 40`, first three seeds).

The likely cause, not yet confirmed on a bench of its own, is the expander's drive pair: it is linear only to about 100 mV at Z, and once it is fully steered the expander's current stops growing, so its current per volt falls as the amplitude rises further. Above that amplitude only the class-A limit of the X stage holds the oscillation, and a second, large state exists at codes well inside the window. A kick that carries the amplitude past the expander's range lands there.

Fix so far: the bench kicks by about 5 mV at Y and lets the envelope grow into the state that the expander holds, which is the state that the FSM's search and tracking reach. The calibration search starts at code 31 in the large state and steps down through it. This fits the calibration at tt, which raised DONE at code 15 and then tracked up to code 19. The large state itself is still there and stays in the pending list. Removing it needs an expander whose current keeps growing up to the X stage's limit, for example a drive pair with more tail current or less degeneration at large swings.
