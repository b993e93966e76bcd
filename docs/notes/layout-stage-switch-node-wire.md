# layout: the band switches' nodes carry wire the schematic does not estimate

**Seen.** signoff extract on the drawn harx_ring_stage (Magic, c only) gave each switch node
(d0, d1, d2: MIM bottom plate, switch drain, keeper head) 1.9 to 3.2 fF to vss when the
drains rose to the plates on Metal1 (7 to 17 um runs), 1.4 to 2.2 fF with Metal5 tabs of the
plates in their place (d2n to d2p 1.1 fF more). harx_ring_stage.sp carries no wire on these
nodes. With every switch off (the top band) each cap's share of an output's load is the cap in
series with its switch node: for C0 (11.3 fF) and its off switch (about 2.1 fF by the stage's
header) 1.8 fF, with 1.6 fF more on the node 2.8 fF; over the three caps about +5 fF on each
output by that arithmetic (not simulated), beside the 9 to 10 fF of output wire the stage
itself adds.

**Cause.** The caps sit in two columns of three rows above the output lines, the switches in
one row below them next to their keepers, whose 34 um of rhigh (100 kohm) cannot sit beside
all six plates; each plate is reached by a run from its switch.

**Fix.** Taken: Metal5 tabs (a third of Metal1's capacitance to vss per um here). Open: a
single row of the six caps over the core with each switch under its own plate and its keeper
next to its drain would leave about the plate alone (0.4 to 0.9 fF); the keepers' length is the
obstacle (the schematic's rhigh 0.5 x 34 um straight; a shorter keeper or a bent one, b = 1
with l per segment, would be the schematic's choice).

**Measured since.** The ring bench at ss on an extraction of the ring with the switch nodes'
capacitors to vss removed (1.64 fF a node, a scratch netlist) ran 4.0 % faster (5.637 against
5.421 GHz; docs/notes/ring-top-layout-attempts.md): in the top band this wire weighs about as
much as 3 fF on every ring node, more than any wire left on the lines.

**Fixed since (the third attempt).** Each switch now sits under its own plate (two fingers on
one drain, a stack on the drain up to the plate), its keeper straight below its drain (the
schematic's 0.5 x 34 um, straight): the switch nodes 0.85 to 1.96 fF to vss and 2.2 to 4.0 fF
in all (signoff extract on the stage alone), d2n to d2p 0.44 fF; the ring bench on the
extraction 5.652 GHz at ss (docs/notes/ring-top-layout-attempts.md, attempt 3). No bent
keeper was needed: the band's height holds the three rows' keepers in three tracks a side.
