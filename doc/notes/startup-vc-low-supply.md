# Start-up bench at a fixed VC, out of the band at a low supply

## Symptom
After the VCR pfets grew to W = 17 (doc/notes/vcr-second-harmonic.md), the crossing run of the start-up bench at ff_hot and 1.62 V (`signoff sim signoff/cintone.toml startup --corner ff_hot --at vdd=1.62 --samples 0 -j 1`) never reached 50 mV in its 58 us record, from enable or from rest: OUT ended at 20.6 mV, oscillating at 3.5 MHz. The row startup_low_supply would have failed.

## Cause
The bench held VC at 1.5 V. The VCR conductance follows 2 VC - VDD - Vtn - |Vtp|, so the VC of a given frequency moves by half of any change of VDD: at ff_hot, 1.5 MHz needs 1.43 V at 1.98 V but about 1.26 V at 1.62 V. VC = 1.5 V at 1.62 V is far above the band, where code 31 lies below the threshold. The larger pfets made the frequency at a fixed VC higher, which exposed it; before, the same case started in 12.84 us.

## Fix
The start-up bench is a command bench (benches/startup.py). It takes the VC for 1.5 MHz from the same law below threshold as the calibration (two kicked runs at code 8), and where the law's runs lie above the band and decay too fast to measure, it moves both points down by 0.1 V, then 0.2 V. At ff_hot and 1.62 V the second try gives VC = 1.26 V, and the start takes 0.68 us from enable and 4.91 us from rest. At tt, ss_cold and ff_hot it gives 2.91, 2.29 and 4.26 us (same command at each corner, one run each). A core that does not ring at all below threshold falls back to VC = 1.44 V, the 1.5 MHz point at tt, and then fails the row by its own figure.
