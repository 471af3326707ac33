# Peak detector: large loads made the loop too slow

The first resize for matching used long diode loads (W=3 L=12 in the first stage, W=6 L=6 with a cross pair in the second) at the original 2 uA and 1 uA tails. Each load node then had several hundred fF against a few uS, a time constant of about 80 ns, so the loop could not top up VPK during the short time near each peak. At tt VPK settled 30 mV below the peak of a 120 mV sine at 1.5 MHz, and the window bench found no decision level at 2.0 MHz within 15 mV of the threshold.

The loads are now shorter (W=3 L=6 in the first stage, W=2 L=2 with a W=1.2 cross pair in the second), and the tails are doubled to 4 uA and 2 uA. The detector then follows within a few mV at 1.0 and 2.0 MHz. The price is a larger input-referred offset from the loads, and about 3 uA more supply current. If you enlarge a load for matching, check the attack at 2 MHz in the window bench at the same time.
