# Peak detector: bleed current from long nfets

The bleed was first mirrored from an nfet diode of L=1 into one long nfet of L=14, which should have given 7 nA. It gave 16 nA at tt, because long nfets in this PDK have a lower threshold than short ones and the mirror runs in weak inversion. A device of L=12 carried more current than one of L=14, and some long geometries have no valid model bin at every corner (L=20 fails at ss with a negative Pclm, L=30 has no bin).

The bleed reference and the bleed are built from one unit nfet (W=0.42, L=4). Six units in parallel form the diode and two in series form the bleed, so the ratio holds at every corner (net bleed 8.4 nA at tt, 7.9 nA at ss_cold and 6.8 nA at ff_hot after the charge device leakage). Use the same approach for any other current below about 100 nA.
