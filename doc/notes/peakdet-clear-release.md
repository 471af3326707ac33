# Peak detector: jump of VPK when clear falls

The first clear pulled VPK to VCM through two long nfets of about 300 kOhm while the detector loop stayed active. Because OUT swung above VPK during clear, the loop drove the charge device fully on against the switch, and its internal nodes sat at their limits. When clear fell, the charge device kept charging until the loop recovered, so VPK rose to about 240 mV above VCM with a true peak of about 120 mV and needed about 45 us of bleed to come back. The charge current through the switch also kicked VCM.

Clear now does three things:

- A pfet holds the gate of the charge device at VDD, so the device carries no current while clear is high.
- A minimum transmission gate ties VPK to the mean node of the detector instead of VCM, so VCM is never switched.
- A series nfet opens the bleed, because the bleed current through the mean filter would otherwise pull the mean node about 15 mV low.

At release VPK starts at the mean of OUT and acquires the peak from below. In the window bench at tt (120 mV at 1.5 MHz, comparator running as after the FSM releases clear), VPK ends 0.3 mV above the true peak within the 20 us after clear falls, and VCM moves by less than 1 uV.
