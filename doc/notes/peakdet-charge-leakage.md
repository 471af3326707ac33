# Peak detector: charge device leakage at ff_hot

With the charge device drawn as an lvt pfet of L=0.5, VPK stayed far above the peak of OUT at ff_hot (+33 mV at 50 mV peak, and +106 mV after the amplitude fell from 120 mV to 50 mV). At 70 C that device leaks about 10 nA with its gate at VDD, which is more than the bleed of about 9 nA, so the hold capacitor could not discharge.

The second stage loads and the charge device are drawn at L=1, which raises the lvt threshold by about 0.1 V and cuts the leakage to 2.3 nA at ff_hot. A stack of three short devices was tried first and brought the leakage to 1.4 nA, but it also cut the charge current to a third, and VPK then sat 15 to 18 mV below the peak at tt. If you resize the charge device, check its leakage at ff_hot against the bleed and its peak current against the attack time together.
