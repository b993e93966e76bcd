# layout: harx_cml_buf's estimated wire caps stop signoff's LVS

**Seen.** `signoff run` of a scratch configuration with `schematic = "circuits/harx_cml_buf.sp"`
failed lvs at once: "the schematic holds ideal elements, which can't be drawn: Cwa1, Cwa2".

**Cause.** Cwa1/Cwa2 (3 fF each) are the schematic's estimate of the wire from the pair's
collectors to the followers' bases, plain capacitors that no layout device matches.

**Fix for the cell's own check.** LVS against a copy in build/ without those two lines (the
drawn wiring is their replacement: 3.0 fF a node, extracted); it then matched, 19 devices and
13 nets. The netlist itself is unchanged: the drawn ring's check (signoff/harx_ring.toml) meets
the same two lines until they leave the cell's netlist for the drawn block.
