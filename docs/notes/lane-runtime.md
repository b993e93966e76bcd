# Lane: the transistor lane costs about seven CPU seconds a bit

**Seen.** The first whole transistor lane at tt (477 HBTs with self-heating, the kit's OSDI
resistors, the CMOS stages of kit standard cells) advanced 22.7 ns of its transient in 29
minutes: about 75 CPU seconds a nanosecond, 7.5 s a bit, where one second a bit had been the
estimate. 76 ns (200 settle bits and 512 compared) would have taken 95 minutes a corner.

**Measured** (3 ns of the same deck at tt, run side by side): reltol 1e-4 with a 2 ps largest
step reached 2.6 ns in the time in which reltol 1e-3 reached 0.8 ns (more rejected steps and
Newton failures at the looser tolerance); a 5 ps largest step with reltol 1e-4 finished the
3 ns about 20% sooner than 2 ps (967 points, 3.1 ps a step on the mean: the accuracy control
sets the step, not the bound); reltol 1e-3 with trtol 10 and abstol 1e-10 was slower still.

**Fix for now.** reltol 1e-4 and a 5 ps bound; the window cut to what the specification asks
(120 settle bits counted at the sampler, 504 compared bits), 68.8 ns in all; the bench's
`minutes` bound 110. The lane remains far from CI's 30-minute aim: the next step is to find
which devices dominate (OSDI resistors against HBTs against the standard cells) and to cut the
cost there without weakening any block.

## Second pass: the cost by device and by solver, and what cuts it (tt)

**What was measured.** The tt lane deck of `signoff sim signoff/harx.toml lane --corner tt`
(build/signoff/h6tt: band 3, start 1.39281806 V; the run was stopped once lane.sp was
written), copied with every include into build/h6/deck and run outside the benches, one change
at a time, 0 to 14 ns with `stop when` at 6 and 10 ns and `rusage everything` at each stop:
0 to 6 ns is the start and the first data (the first bit reaches the pads at 3.9 ns), 6 to
10 and 10 to 14 ns are data with the loop closed, the stretch that makes up the rest of the
68.3 ns. CPU seconds move by up to half with the machine's load (docs/notes/lane-runtime-
measuring.md): levers that keep the matrix are judged by time points and Newton iterations,
the solver side by side with its reference. Waveforms compared (build/h6/cmp.py): the sampler
input (second CTLE's output), the I clock, vctl, the 1.25 Gb/s stream s0, ckc, ck4 and w0, on
a 0.25 ps grid, and their crossings paired one to one.

**Where it goes.** 9,191 equations; ngspice's inventory: 481 VBIC, 641 PSP, 289 r3_cmc,
1,256 resistors, 851 capacitors, 113 inductors, 8 diodes, 17 sources, 2 transmission lines.
By block (VBIC / PSP / r3_cmc, from the expanded listing): the carried 1:4 stage 0 / 312 / 0,
the seven 1:4 inputs (harx_demux14_load7) 0 / 30 / 0, the nine converters 36 / 81 / 18, the
CMOS dividers 0 / 51 / 0, the ring 56 / 76 / 84, the pump 19 / 68 / 12, the PD 98 / 0 / 38,
the six 1:2 stages 210 / 0 / 90, the CML dividers and buffers 49 / 0 / 27, CTLEs 8 / 0 / 10,
harx_bias 5 / 23 / 7; the channel is 232 R, 100 C, 110 L and 2 T. Sparse at tt, 0 to 6 ns:
2,549 time points (196 rejected), 10,127 iterations (3.97 a point), 40.1 CPU s/ns, of which
matrix load 51 %, factoring 37 %, solving 7 %. A perf profile of the same deck (0 to 4 ns,
perf record at 250 Hz): 52.5 % of the samples in one 20 kB stretch of ngspice's (stripped)
code, which is the factoring and solving by its share; 18.9 % in psp103.osdi, 6.2 % in libm
(the models' pow, exp, log), 2.2 % in r3_cmc.osdi, 18 % in the rest of ngspice (VBIC, the
linear elements, step control), 2 % in libc. So the seven load equivalents cost about 1 % (30
of the 641 PSP), the carried 1:4 stage about a tenth, and the matrix solution about half: the
load equivalents are not a lever any more (harx_demux14_input.sp unchanged).

**Attempts** (each against the run named; s/ns are CPU seconds over 0-6 / 6-10 / 10-14 ns):

| run | change | time points | iterations | s/ns | waveforms against the reference |
|---|---|---|---|---|---|
| base | the deck as lane.sh writes it (Sparse) | 2549 / 1959 / 1667 | 10127 / 7673 / 6851 | 40.1 / 44.6 / 39.2 | (reference) |
| base2 | the same, run beside klu | the same | the same | 35.6 / 34.7 / 30.8 | identical |
| klu | KLU from `.ic` on every node | 2288 / 2000 / 1685 | 9357 / 7796 / 6902 | 19.8 / 23.0 / 17.8 | rails jump 42 mV at 10 fs: not kept |
| klu2 | KLU, every node but branch and resistor-only nodes held | 2549 / 1959 / 1667 | 10127 / 7674 / 6853 | 16.5 / 18.2 / 15.9 | within 2 uV, 0.000 ps |
| klu_p1 | klu2, the HBTs' thermal and substrate nodes free too | the same | the same | 16.1 / 15.7 / 13.5 | within 1 uV of klu2 |
| ramp | driver edges linear, same 20-80 % (Sparse) | 1983 / 1495 / 1294 | 8394 / 6272 / 5648 | 20.9 / 23.4 / 26.8 | data 0.34 ps, clocks 1.7 to 4.5 ps |
| klu_ramp | ramp under KLU | 1984 / 1509 / 1305 | 8392 / 6294 / 5668 | 16.2 / 16.8 / 14.9 | against ramp: 0.14 ps |
| klu_ramp_gear | Gear, order 2 | stopped at 0.453 ns | | | timestep too small |
| klu_ramp_ms10 | largest step 10 ps | stopped at 0.706 ns | | | timestep too small |
| klu_ramp_tr14 | trtol 14 (7) | 1731 / 1238 / 1129 | 7592 / 5449 / 5120 | 12.7 / 11.1 / 10.8 | clocks drift 0.3 to 0.74 ps |
| klu_ramp_rt3 | reltol 1e-3, trtol 0.7 | 1995 / 1502 / 1317 | 7938 / 5906 / 5390 | 12.1 / 13.0 / 11.4 | 0.10 ps, 2.4 mV |

- **KLU (lever 3).** Side by side with Sparse on the same trajectory an iteration cost 35 to
  43 % less (base2 21.1 / 18.1 / 18.0 ms against klu 12.7 / 11.8 / 10.3 ms; sparse_ic2 15.0
  against klu2 9.8 ms): factoring 1.1 ms an iteration against 4.5 to 7.6 ms, solving 0.2
  against 0.8 to 1.4 ms. Its own operating point fails on this deck, so it starts from
  Sparse's (docs/notes/lane-runtime-klu-start.md): Sparse's operating-point run 30 to 45 s (a 2 fs transient, 100 ps later while KLU was in the bench: docs/notes/lane-op-run-first-step.md), then
  KLU's operating point with 958 nodes held 63 s (with 1,920 held 195 s, and the same
  result). At ss (build/signoff/h6ss, band 6, 1.35569793 V; 0 to 8 ns) the same start gave
  the same 2,531 points and 9,253 iterations as Sparse to 6 ns and stayed within 13 uV;
  KLU's operating point there took 37.5 s. **Kept.**
- **Ramp driver edges (lever 4).** 17 to 18 % fewer iterations in every window, as in
  docs/notes/lane-driver-edges.md; with them 45 % of the steps sit at the 5 ps bound (28 %
  with the raised cosine). Once the data has arrived the sampler input's crossings move by at
  most 0.34 ps; the I clock's and ckc's by 1.7 to 4.5 ps, growing from 4 to 14 ns: the step
  sequence changes everywhere (every PWL corner is a breakpoint), and the ring's phase, which
  the loop only corrects slowly, integrates the difference (KLU against Sparse on the same
  ramp deck: 0.14 ps). It needs harx-meas prbs7's linear edges back (commit 9ecaf90); not in
  lane.sh. **Kept, to be restored in src/meas** (see the whole-window runs
  below first).
- **Gear and a 10 ps bound (lever 2)** stop the transient within a nanosecond, under Sparse
  and KLU alike (docs/notes/lane-runtime-step-limits.md). **Not kept.**
- **trtol 14** saves 10 to 13 % of the iterations but the clocks drift steadily against the
  reference (0.31, 0.47, 0.74 ps in the three windows): a coarser integration of the ring's
  phase. **Not kept.**
- **reltol 1e-3 with trtol 0.7** keeps the step control (trtol times reltol is unchanged) and
  loosens Newton's tolerance tenfold: 5 to 6 % fewer iterations, crossings within 0.1 ps.
  Not worth a tenfold looser solution. **Not kept.** abstol, vntol and chgtol stay at their
  defaults (1e-12 A, 1 uV, 1e-14 C): with reltol 1e-4 the charge tolerance is
  reltol x max(|q|, chgtol), so chgtol only matters for the smallest nodes.

**The whole window at tt** (68.3 ns, the deck as above, figures by lane.sh's own harx-meas
calls on each run's tables, build/h6/measure.sh):

| run | time points | iterations | CPU s (transient + op) | s/bit (680 bits) |
|---|---|---|---|---|
| full_sparse: Sparse, no stops | 30837 | 122977 | 1654.5 + 21.7 | 2.46 |
| full_klu: the Sparse operating-point run, then KLU | 30854 | 123347 | 1099.4 + 60.2, and 31 s for the Sparse run | 1.75 |

(full_sparse ran at the afternoon's lighter load, 13.5 ms an iteration; the first 14 ns of the same
deck in the morning's load ran at 23 ms, which over the window would be the review's 4 s/bit.
full_klu ran after it at 8.9 ms an iteration: 34 % less, as in the side-by-side pairs.) The
lane's figures of the two runs: 0 errors in 504 bits and 0 in 60 word bits in both; eye
459.099 / 459.100 mV and 0.769283 / 0.769284 UI; clock wander 0.16140 / 0.16136 UIpp over 504
crossings; 13.2612 pJ/bit in both; Vce margin 0.20821 V in both (the ring buffer's xqf2). Over
17.5 to 68.3 ns the key nodes' crossings agree within 0.09 ps, the waveforms within 3.2 mV
(rms 0.08 mV). At ss (0 to 8 ns) and at ff (build/signoff/h6ff: the model's hand-over at band
0 and 1.31058 V, the bias of e193691; 0 to 8 ns) KLU from the Sparse point took the
same time points as Sparse to 6 ns (ss 2,531, ff 2,062); ss stayed within 13 uV to 8 ns, ff
within 0.2 mV to 7.6 ns and within 2.3 mV and 0.04 ps after. An iteration cost 9.2 against
13.7 ms (ss) and 8.1 against 12.2 ms (ff), not side by side; KLU's operating point took
37.5 s at ss and 2.6 s at ff, the Sparse operating-point run 32 and 22 s.

**On the bias of commit e193691** (harx_bias's XQ1, XQ2 and XQS at selft=0, XNSK 0.15u/12u;
the same start; build/h6/deck_tt2), whole window, KLU from the Sparse point:

| run | time points | iterations | CPU s (transient + KLU op + Sparse op run) | s/bit | errors / bits | eye mV / UI | wander UIpp | pJ/bit | Vce margin V |
|---|---|---|---|---|---|---|---|---|---|
| tt2_full_klu: raised cosine | 30865 | 123391 | 1036.2 + 52.6 + 31 | 1.65 | 0 / 504, 0 / 60 | 461.17 / 0.7699 | 0.1520 | 13.2639 | 0.20809 |
| tt2_full_klu_ramp: ramp edges | 23698 | 100965 | 858.8 + 52.3 + 31 | 1.39 | 0 / 504, 0 / 60 | 460.80 / 0.7726 | 0.1592 | 13.2641 | 0.20808 |

With the ramp the sampler input's crossings moved by at most 0.36 ps over 17.5 to 68.3 ns; the
I clock's by up to 7.8 ps and vctl by up to 54 mV: the bang-bang loop takes another path from
another step sequence (KLU against Sparse on one deck: 0.09 ps), and the wander moves by
0.007 UIpp. The first bias with ramp edges stopped at 65.46 ns in harx_bias
(docs/notes/lane-runtime-ramp-bias-stop.md).

**Kept, not yet in the bench.** KLU for the lane's transient from the Sparse operating point
(lever 3), as a change to benches/lane/lane.sh that waits for whole-lane runs under KLU at ss
and ff (only their first 8 ns ran under it); the lane bench of this commit still runs Sparse,
and its integration runs (build/signoff/int_tt, int_ss, int_ff, commit 6a4020d's lane with
this bias) printed 2.52 / 2.24 / 2.71 CPU s/bit for the deck at tt / ss / ff on a loaded
machine. KLU's measured gain: the tt
lane from 2.46 to 1.75 CPU s/bit as measured in the afternoon, and from about 4 to about 1.9
s/bit at the morning's load (klu2's 15.9 to 18.2 s/ns over 68.3 ns plus both operating points:
an estimate, not a whole run), with the same figures; 1.65 s/bit on the bias of e193691.
The ramp driver edges (lever 4, harx-meas prbs7 as in commit 9ecaf90) take a further 18 % of the
iterations (1.39 s/bit on that bias), and move the loop's figures within their run-to-run
spread; they go in once a whole lane run on the committed bias has passed with them (the first
bias stopped). Not kept: Gear, a larger step bound, trtol, reltol; harx_demux14_input.sp is
unchanged (its load costs about 1 %). Not measured: the tuning or model runs before the lane
deck (the model bench's block runs now precede it: about 8 minutes of four parallel runs at
ff), which count against the corner's 30 minutes too.

**ss and ff over the whole window under KLU** (no Sparse run of the whole window beside
them):
- ss (build/signoff/h6ss: the first bias, band 6, 1.35569793 V from the transistor tuning):
  30,478 time points, 111,199 iterations, 956.0 CPU s for the transient, 41.1 s for KLU's
  operating point and 32 s for the Sparse operating-point run: 1.51 s/bit. 0 errors in 504
  bits and in 60 word bits, eye 302.99 mV and 0.591 UI, wander 0.2329 UIpp, 10.857 pJ/bit, Vce
  margin 0.28923 V; the CI run of 8dcad3e (Sparse, the same circuits) gave 303 mV, 0.59 UI,
  0.237 UIpp, 10.85 pJ/bit and 0.289 V.
- ff (build/signoff/h6ff: the bias of e193691, the model's hand-over): the section-3 block of
  build/h6/lane.sh.diff, with lane.sh's own run_ngspice, on the lane.sp that lane.sh had
  written (build/h6/e2e_ff). It held 958 nodes; the KLU transient passed 20.26 ns, where the
  first bias had stopped the ff lane, and had reached 58.79 ns without a warning after 1,021.8
  CPU s when a signal from outside the run ended it. Two more attempts (the same block, then
  the deck under another name) were ended the same way at 58.01 and 24.4 ns, each without a
  warning before; other simulations on the machine ran on. No ff figures: the ff whole run
  under KLU is still to be made.

## KLU from the Sparse operating point in the bench (commit ca9391c, taken out at c7c55f8): whole runs at tt and ff

**What was run.** benches/lane/lane.sh as the note's fix has it (docs/notes/lane-runtime-klu-
start.md): the Sparse operating-point run lane_op.sp (a 2 fs transient, 100 ps in commit 16009a0: docs/notes/lane-op-run-first-step.md; ascii raw file, `listing
e`), its awk step writing lane_ic.inc, then lane.sp under `.option klu` with that include and
its own `.ic`. Whole runs of `signoff sim signoff/harx.toml lane --corner tt` and `--corner ff`
(build/signoff/harx.sim.lane/spec/lane/tt and, in a second clone with the same lane.sh,
ff), both at once and beside other simulations (load average 13 to 16 while their lane decks
ran). The model handed over at band 4 / 1.05215 V (tt) and band 0 / 1.31058 V (ff), as in the
CI run of e193691. Of the 2,370 circuit nodes, 293 are touched by r3_cmc resistors only, 157
by an inductor, a voltage source or a transmission line (the 450 of the first note are these two
groups together), 962 are VBIC substrate or thermal nodes and 2 carry the deck's own `.ic`:
956 held by lane_ic.inc at both corners (958 with the deck's two). Neither log has a KLU or
singular-matrix warning.

| corner | time points (rejected) | iterations | CPU s: Sparse op run + KLU op + transient | s/bit (680 bits) | ms an iteration |
|---|---|---|---|---|---|
| tt | 30858 (2355) | 123328 | 29.9 + 83.1 + 968.1 = 1081.0 | 1.590 | 7.85 |
| ff | 25207 (662) | 141971 | 16.0 + 3.2 + 1086.5 = 1105.7 | 1.626 | 7.65 |

Each lane deck took 18 minutes of wall time (the model bench before it 12 minutes under that
load, the Sparse operating-point run 33 and 18 s); the ff whole run under KLU completed.

**The figures against Sparse** (the CI run of e193691, Sparse, schematic):

| figure | tt KLU | tt Sparse | ff KLU | ff Sparse |
|---|---|---|---|---|
| errors / bits | 0 / 504 | 0 / 504 | 0 / 504 | 0 / 504 |
| word errors / bits | 0 / 60 | 0 / 60 | 0 / 64 | 0 / 64 |
| eye height mV / width UI | 459.584 / 0.76865 | 459.6 / 0.769 | 513.396 / 0.88402 | 513.5 / 0.884 |
| clock wander UIpp | 0.14741 | 0.147 | 0.11911 | 0.119 |
| energy pJ/bit | 13.2562 (termination 1.913) | 13.26 | 16.037 | 16.04 |
| Vce margin V | 0.20405 (xfront.xcdr.xring.xb2.xqf2) | 0.204 | 0.16372 (xfront.xcdr.xring.xb4.xqf1) | 0.164 |
| model eye width error % | 17.62 | 17.6 | 19.01 | 19.0 |

tt agrees with Sparse to every digit that run gave; at ff the eye height is about 0.1 mV lower
(0.02 %), within the ff spread of KLU against Sparse seen before (2.3 mV on the waveforms after
7.6 ns). The energy row is set at tt only; ff's 16.04 pJ/bit is printed, as under Sparse. The
lane's cost: 1.59 and 1.63 CPU s/bit against 2.52 and 2.71 in the Sparse integration runs and
3.73 and 3.82 in the Sparse CI run, with the Sparse operating-point run counted in.

**Taken out again.** With harx_ctle's rsil + rppd + rsil degeneration the KLU lane stopped at
36.06 ns at tt (the CI run of commit 16009a0; docs/notes/lane-ff-bias-timestep.md), and the
circuit went back with it, so the bench runs Sparse as before (2.2 to 2.7 CPU s/bit in the
integration runs, above the 2.5 s/bit aim at ff): attempt 2 of the lane's cost reached 1.59 /
1.63 s/bit at tt / ff and is recorded here, not in the bench.

## KLU back in the bench with every HBT at a static rise

**What was run.** benches/lane/lane.sh as in commit 16009a0 again (the Sparse operating-point
run lane_op.sp at the lane's step settings, lane_ic.inc, the lane deck under `.option klu`),
on the cells with every HBT at `selft=0 dtemp=X` (docs/notes/hbt-static-rise.md), in the runs
of `make lane-perturb` (build/perturb/committed_C: `signoff sim signoff/harx.toml lane --corner
C` in a copy of the tree at commit e14ab66), up to three lanes at once beside other simulations
(load average 19 to 21 on the 8 cores while they ran).

| corner | time points | iterations | CPU s: Sparse op run + KLU op + transient | s/bit (680 bits) | ms an iteration |
|---|---|---|---|---|---|
| tt | 30845 | 122799 | 77.4 + 221.8 + 2497.6 = 2796.7 | 4.113 | 20.3 |
| ss | 30490 | 110932 | 113.0 + 300.1 + 1969.2 = 2382.3 | 3.503 | 17.8 |
| ff | 25274 | 141689 | 54.8 + 5.2 + 2091.5 = 2151.5 | 3.164 | 14.8 |

The lanes carried the same work as the self-heated KLU lanes of the section above (time points
and iterations within 0.5 % at tt and ff, 30,478 / 111,199 at ss) at 2.1 to 2.6 times their
CPU seconds an iteration (7.85 / 8.6 / 7.65 ms then): these ran three lanes at once beside
other workers' simulations, load average 19 to 21 on 8 cores against 13 to 16 then, and CPU
seconds on this machine grow with its load (docs/notes/lane-runtime-measuring.md). So the
lane's cost on a quiet machine is not measured here; by its work it is that of the earlier KLU
lanes (1.5 to 1.6 CPU s a bit), and lane_cpu_s_per_bit in the bench prints what each run cost.
Wall time: 63, 54 and 53 minutes from the model bench's start to the lane's end (tt, ss, ff),
the model bench about 15 of them.

**A fault of the perturbed-lane scheduler (fixed).** tools/lane_perturb.sh first started a lane
while the ngspice processes in the tree, plus the new lane's four model-bench jobs, stayed
within six. Counting processes alone let it start a fourth lane (ctle_att2_tt, 03:30) in the
second between a lane's model bench and its lane deck, so seven ngspice jobs ran for about five
minutes; that lane was ended and restarted. The scheduler now counts four slots for every lane
until its lane deck has started and one after, plus every other ngspice in the tree.

**In the whole CI run of commit a6f4fe6** (the lanes' block runs made once a corner and shared
with the model benches, docs/notes/model-bench-shared-runs.md): lane_cpu_s_per_bit 2.664 / 3.187
/ 2.872 at tt / ss / ff (680 bits each, with the other benches and one lane transient of another
run beside them); at ss KLU's own operating point took 507 CPU s of the 2,167 (tt 77, ff 3). Still above
the 2.5 CPU s a bit asked; on a quiet machine the tt lane cost 1.75 (the runs above).

**In the whole CI run of commit aa341ec** (nothing else on the machine; the ring's block runs at
reltol 1e-3 and the word bench at a 10 ps step beside the lanes): lane_cpu_s_per_bit 2.929 /
3.326 / 3.097 at tt / ss / ff (680 bits each); KLU's own operating point 99 / 547 / 3 CPU s, the
transients 1,856 / 1,673 / 2,073. At ss the operating point runs dynamic gmin stepping (1,568
iterations with 956 held nodes), about 9 minutes on the spec check's critical path.

**Tried: a .nodeset on the free nodes (not kept).** The ss lane deck of that run with its
transient cut to 2 fs (its operating point and one step; copies in scratch, run alone one ngspice
each): as in the bench (956 nodes held by lane_ic.inc), 533 CPU s, dynamic gmin stepping, 2,679
iterations in all; with a `.nodeset` at the Sparse run's values on the 1,119 free nodes that have
a value (the branch nodes of inductors and sources, the HBTs' substrate and thermal nodes),
954 CPU s and 3,503 iterations, the gmin stepping as before. Newton's start on the free nodes is
not what sends ss's operating point into gmin stepping; not found here what is.
