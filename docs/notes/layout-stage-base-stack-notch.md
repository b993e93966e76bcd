# layout: a via stack's Metal1 pad under an HBT's base pin made a Metal1 notch

**Seen.** The first harx_ring with the stage's input lines on Metal3 to Metal5 (a stack from
Metal1 at the foot of each base's stub) failed signoff's drc with 8 markers of M1.b (0.18 um
space or notch), all at the line nearest the bases: the stack's 0.4 um Metal1 pad, 0.14 um
under the base pin, stood 0.05 um out of the 0.3 um stub on each side.

**Cause.** A pad wider than the stub that joins it to a pin above leaves a notch as high as
the gap between pad and pin (M1.b counts a notch of one net too).

**Fix.** The base stubs are 0.4 um wide, the width of the stack's pad: drc no violation, and
the extraction moved by under 0.03 fF a node.
