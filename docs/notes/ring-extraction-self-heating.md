# Drawn ring: the extraction drops the HBTs' static rises (what the ring bench sees)

**The question.** Every HBT line of harx_ring and its leaves (harx_ring_stage, harx_cml_buf,
harx_ring_ref, and stage 2's buffer pair in harx_ring itself) carries `selft=0 dtemp=X`, its
mean temperature rise at tt (docs/notes/hbt-static-rise.md). Magic's extraction drops instance
parameters, so the drawn ring's netlist will simulate with the kit's self-heating on
(selft=1, dtemp=0: the kit's defaults), unlike every other cell of the lane. What does the
ring bench (benches/ring/ring.sp, the row ring_top's bench) see, and do its runs converge?

**Runs** (schematic, 2026-12-21, `signoff sim CONFIG ring --corner C -j 1`, one ngspice at a
time each, at most two at once):
- *committed*: benches/ring/ring.toml, the netlists in circuits/ as they are;
- *self-heated*: a scratch configuration (build/ring_sh.toml) whose cells are copies made by
  one sed each, `sed -E '/^X/s/ selft=0 dtemp=[0-9.eE+-]+//;
  s/\b(harx_ring_stage|harx_cml_buf|harx_ring_ref)\b/\1_sh/g'` on circuits/top/harx_ring.sp,
  circuits/harx_ring_stage.sp, harx_cml_buf.sp and harx_ring_ref.sp into build/sh/, listed as
  the cells harx_ring, harx_ring_stage_sh, harx_cml_buf_sh, harx_ring_ref_sh: the 21 HBT lines
  of the ring (56 instances) self-heat; the bench's loads (the PD, the divider and its buffer,
  harx_bias) keep their static rises, since they stay schematic cells when the ring is drawn.
  signoff supplies harx_ring as a cell and drops the deck's own include of it, as it will for
  the drawn ring;
- the same two at 30 ns (scratch copies of the deck with `tran 1p 30n 0 2p`), read over 5 ns
  windows, because the thermal networks (rth x cth 4.9 ns for npn13G2, 7.6 ns for npn13G2v)
  start from the operating point's temperatures and the bench's window is 2 to 5 ns. In the
  30 ns copies the bench's six follower loads on up/dn still self-heated, in both netlists;
  the committed deck gives them harx_cp's followers' static rises (benches/ring/ring.sp), which moved f_top
  by under 0.01 MHz at tt, ss and ff in the 5 ns runs.

**Figures** (f_top over the bench's window 2 to 5 ns, and settled over 25 to 30 ns; swings
single-ended peak-to-peak of ci_p and stage 1's o1_p over 25 to 30 ns; CPU: user + system of
the command):

| corner | committed f_top 2-5 / 25-30 ns | self-heated f_top 2-5 / 25-30 ns | settled difference | i swing | o1 swing |
|---|---|---|---|---|---|
| tt | 9.1154 / 9.1145 GHz | 9.1121 / 9.1149 GHz | +0.4 MHz (+0.004 %) | 282.64 / 281.73 mV | 176.15 / 175.55 mV |
| ss | 6.7820 / 6.7821 GHz | 6.7813 / 6.7831 GHz | +1.0 MHz (+0.014 %) | 276.58 / 275.61 mV | 175.98 / 175.32 mV |
| ff | 12.1438 / 12.1391 GHz | 12.1355 / 12.1372 GHz | -1.9 MHz (-0.016 %) | 275.67 / 274.83 mV | 167.31 / 166.80 mV |

(swings: committed / self-heated.) The 5 ns runs cost 40 / 33 / 49 CPU s committed and 38 /
39 / 44 self-heated (tt / ss / ff), the 30 ns copies 235 / 226, 205 / 207 and 319 / 322 CPU s. Over 2 to 5 ns the self-heated ring reads
1.8 / 2.7 / 1.7 MHz (ss / tt / ff) below its own settled figure: its devices' temperatures
relax from the balanced DC point's dissipation to the running one over the first 10 to 15 ns.

**Convergence.** Every run, committed and self-heated, at tt, ss and ff, at 5 and at 30 ns,
converged in its operating point (dynamic gmin stepping, as the committed deck does) and ran
its whole transient with no "timestep too small" (2,509 and 15,009 output rows alike in
both netlists at every corner: the 2 ps largest step throughout). The self-heated runs print the kit's "The temperature
limiting function received NaN ... shown only once" in their operating point at every corner.
With the bench's six follower loads static too (the committed deck, and operating points
alone in scratch build/opdiag), it is printed for the self-heated ring at tt, ss and ff and
never for the committed one: the NaN iterate is the ring's own thermal networks'. In these runs it
is met and passed once, in the operating point; in the lane the same iterate in a transient
step was what stopped the runs (docs/notes/lane-ff-bias-timestep.md), and the lane will carry
the drawn ring's extraction.

**Reading.** For the ring alone the static rises and the kit's self-heating agree within
0.016 % on f_top (at ss, the row's tight corner, 6.7831 against 6.7821 GHz, against the row's
5.5) and within 1 mV on either swing. The static rises are tt means used at every corner; the
self-heated runs find each corner's own rises, and the difference stays under 2 MHz. So the
choice does not matter for ring_top; it matters for the lane, whose transients the thermal
networks' NaN iterate stopped at tt and at ff before the static rises (five stops at a 5 ps
bound, and more under other solver settings: docs/notes/lane-ff-bias-timestep.md), and which will include the ring's extraction
once harx.toml gives the ring its layout.

**Recommendation.** Carry the rises by an `extracted` netlist of the project's own: Magic's
netlist (build/extracted/harx_ring.spice, every capacitance kept) with `selft=0 dtemp=X`
added to each HBT by a small generator with its own tests, committed with it and named in
both harx_ring.toml and harx.toml (the cell's `extracted` key), so that the row and the lane
simulate one netlist. X comes from the schematic line the device was drawn from, found by
its terminals: the extraction
keeps the schematic's net names (x1/n becomes x1_n), so a device's (collector, base, emitter)
nets name its line (xs1's XQtp is xs1_ep, vbn, xs1_etp), and the drawn copies of an m=3 line
share them. The generator must fail when a device's terminals name no line, name two lines
with different rises, or when the count of devices differs from the schematic's (a check
that can't run fails). Not chosen: simulating the extraction as Magic gives it, which the
ring bench carries (above) but which puts 56 thermal networks back into the lane; and a
bench-side change, which cannot reach the kit's selft (an instance parameter of the kit's
subcircuit, fixed when the netlist is read). Open until the layout exists: whether netgen's
match, which the `extracted` netlist must pass, accepts the added instance parameters (the
schematic carries the same ones), and whether the extraction keeps the net names as the tool
notes say for these cells.
