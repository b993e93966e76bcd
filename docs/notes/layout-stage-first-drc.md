# layout: the ring stage's first DRC failures

**Seen.** The first complete harx_ring_stage failed the kit's deck on EXTB.c (1), M1.b (12),
TM1.a (6) and TM1.b (2).

**Cause.** EXTB.c: XRg's EXTBlock (rhigh, 68 um, along the left edge) stood 0.30 um from the pSD
of the tail HBT XQts (0.31 needed). M1.b: the vref bar of the band inverters ran 0.1 um above the
PMOS drains' Metal1, and the switches' source Via1 pads stood 0.16 um from the 0.3 um drain lines
that rise to the MIM bottom plates. TM1.a and TM1.b: the TopMetal1 strip that joins the o_p top
plates was 1.555 um wide (1.64 needed), and the top plates of two caps in a column, 1.41 um of
MIM apart, left 1.64 um notches of TopMetal1 that the deck flags.

**Fix.** The tail HBTs 0.1 um further right; the vref bar above the PMOS sources' extension
(0.7 um over the drains); drain lines 0.2 um wide; TopMetal1 strips 1.7 um wide and the cap rows
1.6 um of MIM apart. Kit deck and signoff's drc: no violation.
