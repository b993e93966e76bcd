# ring_top by layout: the second attempt (5.48 GHz at ss, missed) and the third (5.65 GHz, met)

**What was run.** Each step below is layout/harx_ring.py drawn (`make layout`), its wire summed from `signoff extract` (Magic, c only, every
capacitor of a node, to vss and to every other net) and the ring bench benches/ring/ring.sp
run on that extraction through a scratch configuration that includes the locked limits
(`signoff sim ... ring --corner C`: band 7, vfine 1.7 V, the slice's loads, f over 2 to 5 ns);
DRC and LVS where said below (`signoff run ... --only drc,lvs` on a scratch configuration of
kind analog with the three corners of signoff/harx_ring.limits.toml and schematic copies
without the ideal wire capacitors: layout/harx_ring.py's header).
"p-n" is the capacitance between a node's own two sides (mean of the four nodes). In the
second attempt every figure is from the extracted layout; the third attempt's section says
which of its figures are the schematic's.

| step | what changed | wire a node (fF) | mean | p-n | f_top ss (GHz) |
|---|---|---|---|---|---|
| 1 | the first drawing (commit 0d32ad8) | 24.4 to 29.1 | 27.3 | 3.44 | 5.246 |
| 2a | outputs on Metal3 (o_p's left run on Metal4, off o_n's strap); inputs on Metal3/4/5 at 1.8 um (were Metal1 at 1 um); the reference's vcc strap stops at the rows' joint | 22.5 to 26.1 | 24.8 | 2.36 | 5.421 |
| 2b | 2a with both channel shields (one had been drawn twice, layout-top-shield-drawn-twice.md) | 23.5 to 27.1 | 25.1 | 2.36 | 5.411 |
| 2c | 2b with the stage's core lifted 8 um (link tracks 62.4 to 46.4 um) | 22.9 to 26.3 | 24.4 | 2.49 | 5.429 |
| 2d | 2c with the loads' input tracks and the gap's jogs on Metal3, o_n 3.2 um from o_p under the caps | 22.5 to 26.1 | 24.1 | 2.28 | 5.468 |
| 2e | 2d with the input levels reversed (farthest base highest) | 23.3 to 25.3 | 24.1 | 2.30 | 5.455 |
| 2f | 2d with each base's stub on its line's metal, from a stack at the pin (drawn) | 22.5 to 25.7 | 23.9 | 2.27 | **5.479** |

Same extractions without the shields (empty places): 2a 5.429 GHz (mean 24.5), 2c 5.444 GHz
(mean 23.9), 2f 5.494 GHz (mean 23.4): the shields cost about 0.3 % at ss and still stand
(135-degree neighbours on the channel, layout/harx_ring.py's header). At tt / ff: step 2e 7.251 / 9.578 GHz, step 2f 7.286 / 9.629 GHz (step 1:
6.943 / 9.120).
DRC (kit deck through signoff) and LVS clean at 2d, 2e and 2f (not run at 2b, 2c); 2a's GDS
had 8 M1.b notches, LVS clean (layout-stage-base-stack-notch.md; the fix moved the wire by
under 0.03 fF).

**Seen.** The wire came down by about 3.4 fF a node (mean 27.3 to 23.9) and the same-node p-n
coupling from 3.44 to 2.27 fF: +4.4 % at ss, short of ring_top's 5.5 GHz by 0.4 % and of the
5.6 GHz aimed at by 2.2 %: about 0.07 GHz at ss for each fF off the mean node wire. Step 2e
made p and n nearly equal (differences 0.4 to 1.7 fF, against 0.4 to 3.0 in 2f) for 0.2 %
of speed: its long s_n line runs just under the bases, next to the stage's own collectors.
Trials dropped after extraction alone: the inputs at 0.8 um (+1.3 fF a node), all on Metal5 (+0.3),
the channel's p and n tracks exchanged, earlier output drops (x 27/29), a vss Metal5 shield
between the C2 tabs (d2n-d2p 1.13 to 0.57 fF, but 1.4 fF more to vss on each d2 node).

**Cause of what stays.** A scratch netlist (2a's extraction with the 24 capacitors from the
switch nodes d0..d2 to vss removed, 39.3 fF, 1.64 fF a node; `extracted` in a scratch
configuration) ran at 5.637 GHz at ss against 2a's 5.421: in the top band each band cap sits
in series with its switch node, and that node's wire (MIM bottom plate, its Metal5 tab of 9
to 18 um from the switch row, the keeper's line, the stacks) weighs: removing it was worth
about as much as 3 fF less on every ring node. The tabs cannot be shortened here without lengthening the keepers' lines: the
keepers (rhigh 0.5 x 34 um, straight) fill the column under the switches.

**Fix (the second attempt's view).** A band section with each switch under its own plate and its keeper beside its
drain (a bent keeper, b = 1, is a schematic change) would leave the switch node about its
plate; that, not more wire cut elsewhere, is the room left for 5.6 GHz.

## The third attempt: each switch under its own plate (5.652 GHz at ss)

**What was run.** As above (`make layout`; `signoff run` of the scratch configuration with
`--only drc,lvs -j 2`; `signoff extract`; `signoff sim` of the ring bench on the extraction at
each corner), and the ring bench on the schematic (`signoff sim benches/ring/ring.toml ring
--corner ss`, which reads circuits/). "d" is a switch node (d0 .. d2, each side); its figures
are per node, from `signoff extract` on the stage alone (in the whole ring the four stages'
nodes agree within 0.03 fF, and each d2 has 0.15 fF less to vss there).

| step | what changed | d to vss (fF) | d in all (fF) | ring node wire (fF), mean | p-n | f_top ss extracted (GHz) | f_top ss schematic (GHz) |
|---|---|---|---|---|---|---|---|
| 2f | the second attempt (above) | d0 1.36 / 1.48, d1 1.50 / 1.54, d2 2.13 / 2.14 | 3.49 to 6.63 | 22.5 to 25.7, 23.9 | 2.27 | 5.479 | 6.782 |
| 3a | the band section redrawn (below) and the switches' junction areas in the schematic as drawn | d0 0.85 / 0.89, d1 1.17 / 1.18, d2 1.96 / 1.96 | 2.20 to 4.00 | 22.5 to 25.6, 23.9 | 2.28 | **5.652** | 7.162 |

Step 3a at tt / ff on the extraction: 7.511 / 9.925 GHz (2f: 7.286 / 9.629); on the schematic
9.597 / 12.767 GHz (2f's netlist: 9.115 / 12.144), the buffer's swing into the phase detector
(i_swing_mv) 274.2 / 268.8 / 267.1 mV at tt / ss / ff against 282.6 / 276.8 / 275.6. DRC (the kit's
deck through signoff: no violation) and LVS ("247 devices and 16 ports match"; the stage
alone "48 devices and 15 ports match") clean.

**What 3a draws.** Three tracks a side at 2.3 um (S0, S1, S2 from the outer edge in, the p side
the mirror image of the n side about x = 41.285, the middle of the two cap columns, which stay
where they were). In each track the switch sits under its own plate (rows C0, C1, C2), drawn
as two fingers on one drain (S0 2 x 1.125 um, S1 2 x 2.25, S2 2 x 4.5); a via stack on the
drain, inside the device, rises to the plate's Metal5; the keeper (rhigh 0.5 x 34 um, straight,
unchanged) runs straight down from under the drain, whose Metal1 strip meets its top head
(no Metal2, no tab). The gates join in a poly bar above the fingers, the sources rise beside
its contact to a Metal1 vss bar; the units' vss bars and the keepers' bottoms meet Metal1 vss
lanes between the tracks (joined under the keepers and to the right vss lane down to the rail),
the gates Metal2 lanes (g2's shared in the middle; g0 and g1 cross the others on Metal3 near
the inverters). XKh (xh's keeper) moved to the band's left edge, its top on the xh line.

**Seen.** The switch nodes' wire to vss came down by about 0.55 / 0.35 / 0.17 fF (d0 / d1 /
d2; in the whole ring 30.7 fF over the 24 nodes, 1.28 a node, against 2a's 39.3 and 1.64), each
node's coupling to the other nodes of its side by about half, d2n to d2p from 1.13 to 0.44 fF,
and the drawn drains of S0 and S1 are half the single finger's (ad 0.4275 and 0.855e-12
against 0.765 and 1.53e-12; S2 was already two fingers, 1.71e-12). The ring nodes' own wire
did not move (mean 23.9 fF). The schematic, given the drawn junction areas, runs 5.6 % faster
at ss (7.162 against 6.782 GHz): in the top band every drain junction is in series with its cap.

**Cause of what stays.** The same scratch test as 2a's on 3a's extraction (the 24 capacitors
from d0..d2 to vss removed, 30.7 fF; `extracted` in a scratch configuration) ran 5.842 GHz at
ss against 5.652: what is left of the switch nodes' wire still weighs about as much as 2.7 fF
on every ring node. By Magic's rules for SG13G2 (its extraction tech file; arithmetic, not a
separate extraction) most of it is now the plates themselves and the switches' own Metal1:
a bottom plate (Metal5, the PCell's 0.6 um around the MIM) has 7.1 aF/um2 and 27.5 aF/um of
edge to the substrate, 0.54 / 0.74 / 1.05 fF for C0 / C1 / C2, and each drain's Metal1
strip (the PCell's) runs 0.35 um from a source strip on each side, about 0.1 fF per um a
side (0.22 / 0.44 / 0.88 fF); together 0.76 / 1.18 / 1.93 fF against the extracted 0.85 /
1.17 / 1.96.

**Fix: taken** (3a). Open: the plates' edges (fewer, larger plates cannot be had with three
binary caps a side) and the drain strips (a switch drawn from plain shapes with fewer source
contacts, not tried); and the keeper's own capacitance. The kit's rhigh model puts half its
body's capacitance at each head: 1.66 fF at the drain end of a 0.5 x 34 um keeper (an AC run
of the model alone at 5 GHz, a scratch deck), as much as the drawn wire of a d1 node, in the
schematic and the extraction alike. A shorter keeper lowers it in proportion and the node's
resistance to vss with it (17 um: about 0.86 fF and 50 kohm); that is a circuit choice (the
keeper must stay well above the off branch's impedance at the lowest frequency a band runs
with that switch off) and was not made here. A scratch copy of the schematic with the six band
keepers at 0.5 x 17 um (XKh unchanged) ran the ring bench at 7.444 GHz at ss against 7.162,
its I swing 261.7 against 268.8 mV: part of that is the keepers' lower resistance loading
the outputs, not only their capacitance; no other band, bench or corner was run with it.
