# CI's cost without the store of block runs

**Seen.** The design review's whole CI run on a quiet machine (8 cores, the store in place)
took 56.1 minutes of wall and 15,548 CPU s; the store is removed (benches share no results and
write no cache: docs/notes/model-bench-shared-runs.md), which puts back three sets of block
runs, about 3,300 CPU s: about 18,850 CPU s (5.2 CPU-hours). CI's aims: 60 minutes of wall
and 3.5 CPU-hours (12,600 CPU s). What a run costs, and where its time goes, was measured
below; none of it was measured on a quiet machine (four other sessions shared the 8 cores
throughout, load 8 to 18), so CPU seconds are compared between runs made in the same stretch
of load, and each figure names its load.

How CPU was counted: `/usr/bin/time` over `signoff sim` (user + system of the bench's whole
process tree) for whole benches, `/usr/bin/time` over ngspice for single decks, the model
bench's own block_cpu_s (the shell's `times` after each ngspice). ngspice's `rusage`
"... analysis time" lines are elapsed time, not CPU (a tuning deck: 89.7 s of "Total analysis
time" against 84.2 s of user and system time and 91.0 s of wall), so they serve for the split
of a run (load, factor, solve), not for its CPU.

## Where a ring run's time goes

The model bench's tt tuning deck of band 3 (a copy of its deck, run alone by hand; `rusage
everything` after the transient), Sparse against KLU, side by side, load 8 to 10:

| deck | CPU s | points / iterations | matrix load | factor | solve | operating point |
|---|---|---|---|---|---|---|
| as committed (Sparse) | 84.2 | 5,789 / 20,216 | 60.1 s | 18.7 s | 4.8 s | 764 iterations, dynamic gmin stepping, 4.2 s |
| `.option klu` | 72.9 | 5,789 / 20,223 | 57.5 s | 11.3 s | 2.9 s | 700 iterations, the same |

Every one of the 5,789 steps sits at the 2 ps bound (11.5 ns), none is rejected, 3.5 Newton
iterations a step; two thirds of the time is device evaluation (the matrix load), which no
solver option changes. The five plateaus' frequencies agree within 0.06 ppm. The operating
point (the ring held by ring_en) is about 5 % of a run: the eight tuning runs cannot share one
(each band's switches set another circuit), and the start-up before the first window (1.5 ns)
and the settles after each step (0.5 ns) carry the figures' history (docs/notes/model-bench-
cost.md), so they stay; the 2 ps bound sets the frequencies (4 ps moves them by 530 to 880 ppm).

**Tried: KLU and noopiter on every ring run (not kept).** With `.option klu` and `.option
noopiter` in ring_deck, `signoff sim signoff/harx.toml model` at tt (load 16 to 18) printed
every tuning frequency, swing, the band and fine voltage, the hand-over (band 4, 1.05587 V),
lock_us, ring_low / ring_high to their printed digits; push_dfdvcc 7.1187 against 7.1203 MHz/V
(its resolution 0.91), trim_error 524.257 against 524.282 ppm, jtol_uipp 3.638 against 3.617
(+0.6 %; the stretch +3.4 %: the estimate's own spread over seeds is 14 %,
docs/notes/model-jitter-tolerance.md); block CPU 861 against 1,065 s (the Sparse run at load 8
to 10), the tuning runs 68 to 83 s against 90 to 103 s. At ss the run push_dd_lo (band 7,
vfine 1.020802 V, vdd - 30 mV) stopped: "Transient op failed, timestep too small" in
harx_bias's xq1 after dynamic and true gmin stepping failed; the same deck alone fails the same
way with and without noopiter, and runs under Sparse (with or without noopiter; f 5.00766458
and 5.00766457 GHz over 1.5 to 5.5 ns). KLU's operating point of the ring is not robust
(the tool notes say as much of HBT operating points); holding it from a Sparse point, as the
lane does, would need a second run a deck. noopiter alone, under Sparse, saves nothing there
(668 against 769 operating-point iterations, 41.3 against 38.3 CPU s, side by side). The ring
decks stay as they were.

## The lane's operating point at ss

**Seen.** At ss the lane deck's KLU operating point (956 nodes held by lane_ic.inc at the Sparse
run's point) took 514 CPU s in the review's run, 547 s in the CI run of aa341ec, 533 s in a
scratch run (docs/notes/lane-runtime.md): its first Newton attempt (100 iterations) fails, and
dynamic gmin stepping then takes 1,500 to 2,700 iterations, each at 0.2 to 0.35 s, since every
held node costs each iteration a pass over the node list (ngspice's ZeroNoncurRow). The Sparse
operating point of the same deck, from nothing, took 1,794 iterations at 33 ms.

**Measured** (the ss lane deck as lane.sh writes it, band 7 and 1.028 V, its transient cut to
100 ps, run alone by hand, load 12 to 15):

| start | operating-point iterations | CPU s (whole run) |
|---|---|---|
| first Newton attempt with itl1 = 1000, then gmin stepping | 1,158 | 374.7 |
| `.option noopiter` (gmin stepping at once) | 157 | 61.6 |
| `.option noopiter itl1=1000` | 157 | 62.6 |

So it is the failed first attempt's end state that sends gmin stepping into its long search,
not the problem: from the start, gmin stepping needs 157 iterations. The point it gives
matches the Sparse run's own operating point (lane_op.raw) within 6.5e-10 A on the pads'
ammeters and 4e-7 relative on every saved node and current (476 vectors: every HBT terminal
and the tables' signals).

At tt and ff (the same op-only decks, the hand-overs of the CI run, band 4 / 1.05587 V and
band 0 / 1.311 V, side by side, load 14 to 16):

| corner | as committed: op iterations, CPU s | noopiter: op iterations, CPU s | largest difference at t = 0 / after 55 ps |
|---|---|---|---|
| tt | 266 (first attempt failed, gmin stepping), 95.5 | 165, 52.2 | 0 / 0 (the same point) |
| ff | 9 (the first attempt converges), 5.8 | 157, 46.4 | 1.8e-10 A, 4.4e-7 relative / 5.8e-9 V |

At ff the first attempt converges, so noopiter costs 40 s there; at tt and ss it saves 43 and
about 450 s, and the point is the same at all three. One option for every corner (no corner's
own start).

**Fix.** lane.sh's KLU deck: `.option noopiter`. Not run: a whole lane with it (its transient
starts from the same point as before, to within the differences above).

## The word bench

The tt word deck (a copy, `rusage everything`, alone, load 10 to 13): 19,942 steps over
148 ns (7.4 ps on the mean, the bound 10 ps), 68,126 iterations; matrix load 298 s of 337 s
(88 %), factor 18.6 s, solve 4.9 s. A faster solver can take at most 7 % off. **Fix:** the
largest step 20 ps, 23 to 47 % less CPU, every delay within 3.7 ps (1.3 %), every current within
0.5 %, the compare the same at tt, ss and ff (docs/notes/cmos-word-bench-runtime.md). The fault
demux14_bit_order at 20 ps, its patch applied to a copy of the tree, tt: row word_stage missed
with 40 errors in 160 bits (205 CPU s): still caught.

## The model bench

Unchanged (the ring decks above). Its cost on this tree, `signoff sim signoff/harx.toml model`
(user + system, `/usr/bin/time`): tt 1,240.7 CPU s, 10.1 minutes of wall (load 8 to 10; block
runs 1,065.4 s: tuning 754, pushing 230, the rest 81); ss 1,126.4 s, 11.1 minutes (load 12 to
15; block runs 1,057.2); ff 1,478.1 s, 16.3 minutes (load 13 to 14; block runs 1,409.7). On
this busy machine the bench ends past half of its 20-minute bound at ss and ff.

## What CI costs now (estimate; the whole CI was not run)

From the review's run (15,548 CPU s with the store) by the parts measured here: + 3 sets of
block runs and 3 model runs (about 3,300 + 310 CPU s), - 454 s for the lanes' operating points
(tt -43, ss about -452, ff +41), - 644 s for the word benches (tt -177, ss -60, ff -85, each
twice): about 18,050 CPU s, 5.0 CPU-hours. **The aim of 3.5 CPU-hours is not met.** What is
left, at the review's quiet-machine rates: the nine sets of block runs, about 9,600 CPU s (the
ring's 13 runs a set are 90 % of it, two thirds of each device evaluation at the 2 ps bound that
sets the frequencies); the three lane transients, 4,516 s; the nine model runs, about 1,000 s;
the six word benches, about 1,250 s. The fault ring_band_bit alone reruns three whole sets and
model runs (about 3,700 CPU s) for its one row (ring_low, a figure of the bench `model` in the
locked limits). Not done and open: KLU for the ring runs from a Sparse-held operating point as
the lane does (about 15 to 20 % of a ring run, a second ngspice run a deck), the lane's ramp
driver edges (18 % fewer iterations, docs/notes/lane-runtime.md; they move the loop's figures).
Wall: not measured; the lanes' operating point at ss leaves the critical path (about 7 minutes
less), the word benches shorten the faults' phase, and the six model scripts in the spec check
compete as they did before the store (the lanes' at nice 10).
