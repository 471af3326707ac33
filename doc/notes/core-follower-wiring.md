# Follower phase margin on the extracted core

With the follower's devices spread over the rows of the whole core, the extracted follower loop had 40.2 degrees of phase margin at tt, against 55.4 degrees on the schematic. The gate of the output sink (g) and the mirror node (d1) each carried 40 to 45 fF of wiring, against 3 fF in the schematic's estimate, and the margin falls by about 0.4 degrees for each fF on g.

The follower now has rows of its own: its nmos devices and its gain resistor sit in one row, and its input pair sits in the row above, mirrored so that drains and gates face the same channel. g and d1 then stay in one channel, with no metal 4 spine. Their tracks take their own lanes with an empty lane beside them, stubs are spread so that they do not run beside stubs of other nets, and the two middle halves of each pair share their straps. That brought g and d1 down to about 13 fF each. The rest of their capacitance is mostly the li1 drain columns of the input pair beside its gate poly, which wider source and drain regions did not reduce, because the extra junction area cost more than the coupling saved.
