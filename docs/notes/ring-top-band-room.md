# ring: the top band had no room for the extraction

**Seen.** At ss, band 7, vfine 1.7 V the ring ran at 5.93 / 5.45 / 5.04 GHz with each output
node's estimated wire (Cwo) at 10 / 16 / 22 fF: the drawn ring's `ring_top` (at least 5.5 GHz,
extracted) would fail with 6 fF more a node, about what its pair wires, crossed returns and MIM
plates will add. With harx_ring_ref in place and I and Q loaded with 25 fF (the slice's), runs
of benches/blocks/ring_loads.sp's deck at band 7, 1.7 V outside the benches gave 5.90 GHz at ss
with the estimated wire loads and 5.17 GHz with every one inside the ring doubled (Cwo 20 fF,
the buffers' Cwa 6 fF); band 0 at 0.7 V at ff 4.32 GHz (the row ring_low allows 4.5).

**Cause.** Each output node carried 12.5 fF of fixed capacitance (a 9.7 fF cap_cmim and the
hold devices' 2.8 fF) beside some 55 fF of devices and wire; the top band is that node with
every band switch off.

**Fix.** The fixed cap_cmim is gone (the hold devices' 2.8 fF stay on all four stages, for equal
loads), and the band caps and their switches are 1.15 times the first cut's, so the bottom
holds at ff. The same decks outside the benches: caps x1.00 6.04 GHz (ss top, wires doubled),
x1.25 5.77 GHz with ff's bottom at 4.06 GHz, x1.15 5.88 GHz with ff's bottom at 4.35 GHz (taken:
the bottom's margin needs no room for the extraction, whose capacitance only lowers it). The
bench that now measures it is benches/blocks/ring_top_wire.sp (harx_ring's header has its
figures); the model bench gave ring_low 3.31 / 2.54 / 4.35 GHz and ring_high 9.12 / 6.78 /
12.14 GHz at tt / ss / ff.

**Cost.** Larger band steps at the top (11 to 13 % against about 9 %): see
ring-band-step-lock-time.md. ff's top band now reaches 12.1 GHz, so fdiv (ring / 32) reaches
380 MHz while the band search visits it.
