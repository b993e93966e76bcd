# ring: larger band steps at the top, and lock_time at ss rose to 43.3 us

**Seen.** After the ring was sized for room at its top band (the fixed 9.7 fF cap_cmim a node
removed, the band caps 1.15 times the first cut's), the model bench at ss printed `lock_time`
43.3 us against the row's 40 (tt 30.7, ff 23.8 us). Only the searches that come up from below
are slow: start bands 0 to 5 took 28.1 to 43.3 us, 6 and 7 took 14.2 and 14.7 us.

**Cause.** At the preset (vfine = vref, 1.158 V at ss) band 5 runs at 4.67 GHz and band 6 at
5.28 GHz (model bench block runs, schematic): the counts tie (e = -4 and +4 of 64), and the
search takes the later band, 6 from below and 5 from above. In band 6, 5 GHz lies at vfine
0.90 V, near the bottom of the fine range, where Kvco is 0.67 GHz/V: a dn pulse (2.5 mV) moves
the ring by about 340 ppm, a third of a W_FINE count, and the fine trim needs five counts of
6.6 us (the trace of start band 3 at seed 2: TRIM_FINE from 7.25 to 41.1 us). From above, band
5's 5 GHz point (1.38 V, about 950 ppm a pulse) is reached in one or two. The first cut's band
steps at the top were about 9 % (ss band 7 was its pick, vctl 1.03 V); these are 11 to 13 %.

**Sensitivity (model only).** The same ss block runs with every tuning frequency scaled
(harx-model, jitter estimate cut short, lock figures only): x0.99 41.9 us, x1.00 43.3, x1.01
29.6, x1.015 23.6, x1.02 33.0 us. The figure turns on where 5 GHz falls against the band
ladder at the preset to within 1 %, less than the extraction or the corners' own spread will
move it; tuning the ring by 1 % would only move the tie elsewhere.

**Not fixed here.** The ring cannot shrink its top steps without giving back the room at the
top (the fixed cap) or the bottom at ff (ring_low 4.35 GHz of 4.5): with binary caps the top
step is the LSB over the fixed part of the node. What would make the figure robust lies in the
sequencer's trim (its starting gain assumes 640 ppm a pulse; the fine counts are 1024 cycles)
or in its tie rule; neither is the ring's.

**With the sequencer of the same landing.** The sequencer's fine trim was reworked beside this
ring (the band's first train from its count's lower bound, the last coarse train's gain learned,
a half pulse after a one-pulse bracket: docs/logic.md). On the merged tree the model bench at ss
gave lock_time 35.8 us (a run on 2026-12-21 outside CI) and, in the CI run of commit 73fead9,
35.0 us at ss (27.5 / 33.0 us at tt / ff): met, with 5 us of margin at ss. The sensitivity above
was measured with the former sequencer and was not measured again with this one.
