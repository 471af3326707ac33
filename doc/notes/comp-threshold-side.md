# Comparator: threshold step on the vpk side

The first front end subtracted the threshold on the vpk side, so its capacitor held vpk minus VTH between decisions. When sel changed, the bottom plate moved to the new threshold before the top plate closed, and the top plate was then 30 mV away from vpk. That charge went into the 2 pF hold capacitor of the peak detector and moved VPK by about 6 mV, which the detector then had to bleed off during the next sample.

The threshold is now added on the vcm side, whose bottom plate sits at vss during sampling and is lifted to the selected threshold afterwards. The vpk capacitor has its bottom plate at vss in both phases, so it returns to vpk at every sample whatever sel does. Because the threshold is now applied during the hold, sel is captured by a local latch that is transparent only while sample is high. A sel change during the idle or latch period then cannot move the threshold.
