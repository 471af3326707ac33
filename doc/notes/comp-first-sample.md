# Comparator: first sample after a cold start moves the mean node

The comparator samples the mean node of the detector, which sits behind about 1 MOhm. Between checks the top plate of the mean-side capacitor floats, and before the first check after power-up or a long idle it holds an arbitrary charge. The first SAMPLE after clear falls shares that charge with the mean node. In the window bench at tt the mean node moved by about 10 mV and came back within 1 mV only after about 15 us, so the first checks after clear can read wrong by several mV.

In a running search every check samples nearly the same voltage, so the disturbance is small. The FSM only asks for VTHL checks during the first microseconds after clear (RISE), and a wrong reading there only repeats the check. The window bench runs two checks while clear is still high, so the levels it reports are those of a running search. The release figures of the bench still start the comparator at the fall of clear, as the FSM does.
