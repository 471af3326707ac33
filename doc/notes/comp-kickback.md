# Comparator: kickback through the bottom plate switches

With the StrongARM tail switched directly by the clock, the comparator decided wrongly with 19 mV of input at tt, and a bisection found no threshold within 20 mV of VTH. The bottom plates reach vss and the threshold through switches and, on the threshold side, through the 1 kOhm source, so at the sub-ns scale of an evaluation each input is only a few fF to ground. The gate charge of the input pair then kicked the inputs by 40 to 90 mV for a fraction of a ns, by different amounts on the two sides, and the latch decided during that transient.

The tail is now a 2 uA current source (mirrored from ib) under the clock switch, so the pair integrates for several ns and the bottom plates follow through their switches. The bottom plate switches are W=2 and the selected threshold is held on a local 0.5 pF capacitor, so both sides see about the same impedance. Inverters between the latch outputs and the set-reset latch were tried first and did not remove the error by themselves. They are kept, because the input load of the set-reset latch depends on its state.

Note that trapezoidal integration rings at the latch edge in this circuit and can mimic the same fault. Run comparator testbenches with method=gear.
