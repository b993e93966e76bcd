# layout: four stages in a row cannot give the ring equal, small wire loads

**Seen.** A first floorplan of harx_ring (in layout/harx_ring.py's header): the four
48.8 um stages in a row in common orientation, outputs on the right edge, inputs on the left.
The primary links 1-2, 2-3, 3-4 are jogs at the shared edges; o1 to s3 and o2 to s4 run
forward over one stage (about 60 um), o3 to s1 and o4 to s2 back over three (about 160 um),
the inverting wrap o4 to p1 back over four (about 205 um). At the 0.09 fF/um that the
stage's own output lines extract to, o4 would carry about 32 fF of top wire, o3 about 15, o1
and o2 about 6, on top of the stage's own 9 to 10 fF: unequal loads (a phase error between I
and Q) and far above the room harx_ring's header leaves at the top band (5.88 GHz at ss with
20 fF a node, ring_top at least 5.5 GHz). No wire of the top was drawn or extracted.

**Cause.** In a ring with secondary loops every stage feeds the next and the one after it; with
all stages facing one way two secondary links and the wrap must run back over the row, and
the stage is wide (the four pair HBTs at 6.7 um, the fine pair, the bands' column).

**Fix.** The drawn top (layout/harx_ring.py's header) puts the stages in two rows and two
columns around a channel, mirrored (about the y axis on the left, the x axis in the upper
row), with the stage's outputs brought to its input edge: every link runs in the channel,
and a half turn maps node k's wiring onto node k+2's. Extracted: 24.4 to 29.1 fF a node in all
(the top's share 7.6 to 9.4 fF), against the row's estimated 6 to 32 fF of top wire alone.
