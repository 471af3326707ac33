# Comparator: threshold step attenuated by the latch pair

The threshold is added by lifting the bottom plate of the sampling capacitor on the mean side after sampling, so the step that reaches the latch input is VTH times Cs/(Cs + Cp), where Cp is the capacitance of the input node. With a 48 um2 latch pair (W=12 L=4) and 2 pF sampling capacitors, the comparator alone flipped between 50 and 51.8 mV of input for a 57 mV threshold at tt, about 10% low.

The latch pair is now W=6 L=2 with the 2 pF capacitors, and the comparator alone flips at about 55 mV for 57 mV. The remaining 3.5% is systematic and scales with VTH. Note that the pair size sets both the offset and this error, so a larger pair needs proportionally larger sampling capacitors.
