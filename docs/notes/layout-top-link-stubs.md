# layout: the ring's link stubs cannot all run on one metal

**Seen.** The top's first channel plan put every ring pin's stub (from the stage's edge to
its net's Metal4 track) on Metal3. At each pin height two corners (BL and BR, or TL and TR)
send a stub into the channel from opposite sides; for them not to meet, the left corner's
track must lie left of the right corner's. At the output height of the lower row that asks
o1_n left of o2_n; at the s_n height of the upper row it asks o2_n left of o1_n.

**Cause.** Node o1 reaches the channel from BL, BR and TR, node o2 from BR, TR and TL: each
is on the left in one row and on the right in the other, so no order of the tracks serves
both rows.

**Fix.** Two stub metals, Metal3 at BL and TR, Metal5 at BR and TL (a half turn maps each
pair onto itself, so the symmetry stays): the two stubs at one height never share a metal,
and the Metal4 tracks between them take Via3 from below or Via4 from above. Stubs that
crossed the whole channel (every node the same stub length) cost about 3.5 fF a node in
extraction for about 0.3 fF of equality: the stubs now end at their tracks.
