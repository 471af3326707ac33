# Peak detector: VPK below the peak at 2 MHz

With the reading referred to the mean of OUT, the detector share of the reading error at 2 MHz was 2 to 4.5 mV larger than at 1 MHz. The largest error was always VTHH at 2 MHz, +4.8 mV at ss_cold with the 50 fF comparator couplers (`signoff sim signoff/cintone.toml window --corner ss_cold --samples 0 -j 1 --out build/a1b_ss_cold`). The time near a 2 MHz peak in which OUT is within a few mV of VPK is only about 40 ns. During SAMPLE the charge device also has to charge the 2 pF comparator plate together with the 4 pF hold capacitor, so the detector loop did not finish topping VPK up before the peak passed.

The charge device is now a full copy of the qa diode (W=2 L=2), and the second stage tail is 3 uA. In a single transient of the levels deck at 95.5 mV and 2 MHz, VPK then ended 1.4 mV below the peak of OUT at ss_cold, against 3.1 mV before, and 1.4 mV above it at ff_hot. A 4 uA tail brought ss_cold to 0.4 mV below the peak but put VPK 2.6 mV above the peak at ff_hot. A larger first stage tail lowers the first stage gain and made the lag worse.

The first stage loads set most of the mismatch of the detector. With a 5 mV gate step on one device at a time in the same transient at tt, the loads (W=3 L=6) moved the reading by 0.23 to 0.57 mV per mV, the input pair by 0.65 to 1, and every second stage device by less than 0.25. The loads are now W=4 L=8, which cuts their Vth sigma from 2.6 to 1.9 mV without slowing the loop. At W=6 L=12 VPK ended 6 mV further below the peak at tt.

With these changes and the 50 fF comparator couplers, the reading error over the 40 seeds at ss_cold lies between -6.68 and +5.04 mV (`signoff sim signoff/cintone.toml window --corner ss_cold --samples 40 -j 2 --out build/a1c_seeds`). Each of the four cases has a sigma of 1.6 to 1.7 mV over the seeds, and the comparator alone 0.9 mV. The case means still run from -3.3 mV (VTHL at 1 MHz) to +2.1 mV (VTHH at 2 MHz), so this spread between cases, not the mismatch, sets most of the margin.
