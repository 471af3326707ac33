# Gain resistors of the drawn core

The first layout built each res_high_po from straight segments joined by li1 at alternate ends, so that the follower's 129 um resistor was 16 segments and the X buffer's 269 um resistor 28. LVS passed, because it adds up the lengths of series resistors. The kit's model, however, gives every segment its own head resistance (about 680 Ohm at w = 0.35 um) and another 0.247 um of effective length, so each extra segment adds about 0.9 kOhm. The follower's 120 kOhm became about 135 kOhm, its stage gain rose, and the extracted follower loop lost 4 degrees of phase margin (44.6 degrees at ss_cold).

Each resistor is now one poly meander with a head at each end only, so it is simulated as the schematic's single device. Magic measures a meander's link as its pitch less two widths, and layout/osc_core.py sizes the segments from that, so the extracted lengths equal the schematic's (129.02 um against 129 um). With the meanders the follower margin is 48.1 degrees at ss_cold.
