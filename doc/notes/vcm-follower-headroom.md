# VCM buffer: follower headroom at ss_cold

The first cut of vcm_amp used a PMOS follower (n-well at out) driven by a PMOS-input OTA. At ss_cold the follower needs about 0.65 V of source-gate voltage, so the OTA output had to sit at 0.12 V. The NMOS mirror device there left saturation, the loop gain fell to 23 dB and VCM came out 7.7 mV low.

The follower is now an nfet_01v8_lvt with its p-well in a deep n-well tied to out, driven by an NMOS-input OTA with a PMOS mirror. Its gate sits at 1.28 V at ss_cold, which leaves the mirror 0.34 V. If you move the follower out of the deep n-well, the body effect raises its gate by about 0.12 V and the same failure returns.
