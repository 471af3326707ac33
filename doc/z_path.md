# Z path and amplitude control

The CFOA's Z output is a cascoded copy of the X stage, so the X-to-Z current gain (alpha) is a ratio of matched devices. The amplitude is set by a separate expander at Z whose small-signal effect is a fraction of a code, and a slow loop holds the mean of OUT at VCM. This replaces the first cut's weak-inversion pair that conveyed the whole Z current, whose gain was its gm against a sense diode and spread from 0.45 to 0.83 over 40 seeds.

## X stage and Z copy

The X buffer keeps its PMOS input pair, NMOS mirror load and gain-setting resistor. Its output stage is a 20 uA PMOS source and an NMOS sink whose gate (g) is driven by the first stage, both cascoded. The Z copy repeats both devices and both cascodes at a ratio of 1:

| Device | X stage | Z copy | Reason |
|---|---|---|---|
| NMOS sink, gate g | xout | xzout | sets alpha; sized from the nfet_01v8_lvt slope (7.7 mV um) for sigma(alpha) near 1.5% at an overdrive of about 0.25 V |
| NMOS cascode, gate ncas | xxcn | xzcn | equal drain voltages on the sinks |
| PMOS source, gate pb | xsrc | xzsrc | DC only; its mismatch is trimmed by the DC loop |
| PMOS cascode, gate pcas | xxcp | xzcp | Z output resistance of 10 MOhm or more |

The copy doubles the load on g, so the first stage's bandwidth is checked on the X loop bench at codes 0 and 31. Its DC mismatch (the difference of two 20 uA sources and two 20 uA sinks, about 0.5 uA sigma with these sizes) would put about 10 mV on OUT through R1 and is removed by the DC loop.

## Expander

A symmetric expander at Z absorbs the excess gain. A PMOS pair (Z against VCM, 4 uA tail) drives two resistors of about 75 kOhm with opposite signals of about twice the Z swing. The resistors return to a bias node (bq) held by a diode-connected replica, and NMOS sinks remove the pair's DC current from each output, so only the signal crosses the resistors. Two matched NMOS devices in weak inversion take their gates from the two outputs. One sinks current from Z as Z rises; the other, through a PMOS mirror, sources current into Z as Z falls. The net current out of Z is

i = 2 I_Q sinh(k v / (n U_T)),  k about 2,

an odd function, so even harmonics appear only through mismatch. I_Q (about 10 nA) is a ratio of the replica current, which comes from IBIAS.

| Property | Target | How it is set |
|---|---|---|
| Rest effect | about one code or less at 1.5 MHz | small-signal conductance 2 k I_Q/(n U_T) of about 1 uS against about 1.5 uS for one code at Z |
| Slope near the window | 4 to 8 mV of OUT per code | the sinh law with an effective U_T of about 18 mV puts the window at 3 to 6 codes of excess |
| HD3 | at most a quarter of the excess gain | checked in the amplitude tables |
| HD2 | removed by symmetry | matched expander devices, sized from the mismatch slopes |

Because the expander senses voltage, its rest effect in codes scales as 1/f (about 1.5 codes at 1.0 MHz and 0.5 at 2.0 MHz), which is within the 1-code drift that the trimmed code must tolerate over the band. In return the amplitude at a fixed code changes far less across the band than with the first cut's current compression.

## DC loop on OUT

An OTA with an NMOS input pair compares OUT with VCM and integrates the difference on a MIM capacitor. The capacitor voltage sets a long PMOS trim device that sources about 2 uA into Z against a fixed 2 uA sink, with a range of about plus or minus 2 uA. The loop gain is gm_ota gm_trim R1 / (s C_int), with its crossover near 15 kHz, a hundred times below the band, so it leaves the oscillation alone. While EN is low the integrator capacitor is preset to the gate voltage of the trim device's own reference diode, so the trim starts at its nominal current and start-up stays inside 50 us. The OTA's input offset, sized to about 2.5 mV sigma, is the residual OUT offset.

## Other changes that follow

- The VCRs grow to about 19 um2 (nfet) and 66 um2 (pfet) at a slightly higher W/L, for a G(R1)/G(R2) sigma of 1.5% or less. Each VCR is drawn as two halves of each device, so R1 and R2 can be interleaved in common centroid.
- The larger VCR channels add about 0.35 pF at Y and at Z. C1 and C2 shrink by about that much, and the fixed part of C3 is re-centred on the measured spread of the threshold over corners and 40 seeds.
- The window (VTHL, VTHH) is set from amplitude tables at all three corners.
