# ring_top by layout: the second attempt (5.48 GHz at ss, ring_top still missed)

**What was run.** Each step below is layout/harx_ring.py drawn (`make layout`), its wire summed from `signoff extract` (Magic, c only, every
capacitor of a node, to vss and to every other net) and the ring bench benches/ring/ring.sp
run on that extraction through a scratch configuration that includes the locked limits
(`signoff sim ... ring --corner C`: band 7, vfine 1.7 V, the slice's loads, f over 2 to 5 ns);
DRC and LVS where said below (`signoff run ... --only drc,lvs` on a scratch configuration of
kind analog with the three corners of signoff/harx_ring.limits.toml and schematic copies
without the ideal wire capacitors: layout/harx_ring.py's header).
"p-n" is the capacitance between a node's own two sides (mean of the four nodes). Every
figure is from the extracted layout; none from the schematic.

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

**Fix: open.** A band section with each switch under its own plate and its keeper beside its
drain (a bent keeper, b = 1, is a schematic change) would leave the switch node about its
plate; that, not more wire cut elsewhere, is the room left for 5.6 GHz.
