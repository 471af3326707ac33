# Peak detector charged at enable

The first calibration run at typical ended its search at code 7 with FAIL. The start-up transient of the bias, VCM and the amplifier drove the detector's charge device fully on, and VPK started 880 mV above VCM. The bleed of about 3.6 mV/us then needed 250 us to bring it down, so the comparator read every trial above VTHH. Tracking repaired the code after DONE, but only 500 us later.

The FSM now drives a clear output that is high in reset and during T_START, and the detector holds VPK at VCM through an nmos switch while clear is high. The detector acquires the real peak in under 1.3 us once it is released.
