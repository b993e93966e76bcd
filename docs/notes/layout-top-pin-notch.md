# layout: the top's first DRC run: M2.b at the stage's input pins

**Seen.** The first drawn harx_ring failed the kit's deck (main table) on M2.b only: markers
each 0.05 to 0.1 um long, at the four input pins of every stage.

**Cause.** The stubs' Metal2 (0.3 um high) and its Via2 pad (0.4 um) met the stage's pin
rectangle (0.5 um high) at its edge: the steps between them left notches narrower than M2.b's
0.21 um.

**Fix.** The Metal2 at the pin drawn 0.5 um high like the pin, over the Via2 pad; the deck and
signoff's drc then found no violation.
