# CFOA limiter: reference and sense attempts

The limiter pair compares the sense voltage (a quarter copy of the X current in a pmos diode) with a reference made by the same two devices on d1, which carries the DC of the X stage gate. At ff_hot the gate sits above d1, so the pair rests unbalanced by the equivalent of 1.75 uA of X current. The compression is then lopsided, OUT carries 3.1% second harmonic at 80 mV, and OUT sits 16.6 mV below VCM, so the calibration at ff_hot ends with 3.3% THD at 92 mV.

Three changes were tried and not kept.

- A replica voltage-controlled resistor as the sense load, with a pmos source cancelling its DC. The sense voltage then follows the X voltage at any VC, which would hold the amplitude across the band, but the small-signal copy ratio follows 1/f too and moves the threshold by a factor of two over 1 to 2 MHz.
- The sense voltage averaged through ten long nmos devices into 4 pF as the reference. The square law of the sense diode shifts the average away from the resting point, and the second harmonic rose to 6% at 100 mV.
- The X stage gate filtered over 1.5 us as the reference, with the idle half of the pair mirrored into the Z sink. THD at ff_hot fell to 1.3% at 96 mV and the OUT offset to 4 mV, but the pair ran nearer weak inversion, its transconductance followed 1/T, and the threshold moved over 30 codes between ss_cold and ff_hot. The search then ended at code 31 at ss_cold and code 1 at ff_hot. A 6 us filter also delayed the start-up at ss_cold to 57 us.

The d1 reference stays. A reference that rests balanced without moving the pair's operating point, for example the filtered gate with the tail kept at 20 uA and a cascoded sink, is the next step; a first check of it gave a spread of 26 codes, still too wide.
