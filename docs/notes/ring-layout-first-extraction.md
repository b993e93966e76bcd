# The drawn ring's first extraction: the top band at ss 5.25 GHz, under ring_top's 5.5

**What was run.** layout/harx_ring.py as of commit 7a5d530 (`make layout`: harx_ring 241.2 x
239.9 um, four stages in a mirrored 2 x 2 around a 17 um channel; DRC and LVS clean through a
scratch configuration, 247 devices and 16 ports: the script's header), then the drawn ring's
bench benches/ring/ring.sp through a scratch configuration in build/ (not committed): the locked
signoff/harx_ring.limits.toml included, cells = ["harx_ring"], layout build/layout/harx_ring.gds,
the schematic a copy of circuits/top/harx_ring.sp and its leaves without the estimated wire
capacitors Cwo and Cwa (docs/notes/layout-top-netlist-ideal-caps.md); `signoff sim ... ring
--corner C`, which simulates Magic's capacitance-only extraction (1,859 capacitors; every HBT
at the kit's self-heating, since the extraction drops selft and dtemp: +0.4 / +1.0 / -1.9 MHz
on the schematic, docs/notes/ring-extraction-self-heating.md). Band 7, vfine 1.7 V, the
slice's loads, 5 ns from the DC point, f over 2 to 5 ns.

| corner | f_top extracted (GHz) | f_top schematic (GHz) | change | I swing (mV) |
|---|---|---|---|---|
| tt | 6.943 | 9.115 | -23.8 % | 298.6 |
| ss | **5.246** | 6.782 | -22.6 % | 290.2 |
| ff | 9.120 | 12.144 | -24.9 % | 294.7 |

**Seen.** ring_top (at least 5.5 GHz, extracted) is missed at ss by 4.6 %. The block bench with
every estimated ring wire doubled (20 fF a node, 6 fF on the buffers' collectors) gave 5.878 GHz
at ss; the drawn nodes carry 24.4 to 29.1 fF of wire (the header's table), and the extraction
adds what no estimate held: the base lines inside the stage (1.4 to 4.2 fF a pin), the band
switches' nodes (1.4 to 2.2 fF each to vss, about 5 fF a node in the top band by the series
arithmetic of layout/harx_ring.py's header), the tails' and the hold's wires.

**Cause.** The stage is 48.8 x 76 um, its output lines alone about 11 fF; the room that the
schematic left (20 fF a node for 5.5 GHz at ss) was sized on estimates that held no in-cell
wire but the outputs'.

**Fix: the second attempt, by layout alone, is docs/notes/ring-top-layout-attempts.md (5.479 GHz at ss, still short).** The first attempt's options: Options: a stage with its pairs,
loads and bands packed tighter around the output nodes (the keepers' 34 um rhigh bent, or under
the caps), the inputs fed from the centre (also equalises the 3.8 fF p/n difference), fewer or
smaller band caps in the top band with a ring current raised to keep the swing, or a shorter
channel. The lane, the model's block runs and the iq bench have not been run on the extraction;
signoff/harx_ring.toml is not written (signoff/pending: `ring_layout`).

**Since.** The third attempt (each band switch under its own plate, docs/notes/ring-top-layout-attempts.md)
met ring_top: 7.511 / 5.652 / 9.925 GHz at tt / ss / ff on the extraction; signoff/harx_ring.toml
now signs the drawn ring off, and signoff/harx.toml simulates its extraction in the lane, the
model's block runs and the iq bench.
