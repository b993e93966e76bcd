# CI's cost, second attempt: the ring runs under KLU, shorter windows for the fast bands, and no oversubscribed cores

**Seen.** The whole CI run of commit 73fead9 (clean clone, empty HOME, nothing else on the
machine): 72.2 minutes of wall and 19,677 CPU s (5.47 CPU-hours) against the aims of 60 minutes
and 3.5 CPU-hours. The nine sets of block runs (the benches `model` and `lane` and the fault
ring_band_bit, each at tt, ss and ff) took 9,719 CPU s by their own accounting (each run's
`times`), 8,899 s of it the 13 ring runs a set; the three lane transients 5,356 s (ngspice's
elapsed time, at one process a core); everything else about 4,600 s.

## 1. CPU seconds grow when the cores are oversubscribed

signoff runs eight benches at once, and the model script inside `model` and `lane` runs three
ngspice jobs: for the first quarter of an hour of that CI run 20 ngspice processes shared the 8
cores (3 lanes x 3, 3 model benches x 3, iq, startup). A copy of the tt band-3 tuning deck cut
to 1 ns (515 time points), run in n copies at once by hand on the quiet machine (user seconds
of each, /usr/bin/time, mean over the copies):

| copies at once | user s each | against one alone |
|---|---|---|
| 1 | 9.03 | 1 |
| 8 | 9.26 | +2.5 % |
| 12 | 10.57 | +17 % |
| 18 | 13.28 | +47 % |
| 8, beside 8 more at nice 19 | 9.80 (the niced ones 9.96) | +8.5 % |

So the CI run's block runs cost about a quarter more CPU than the same decks on free cores: the
13 ring decks of each corner from that run, run again 8 at a time under Sparse (below), took
774 / 793 / 1,022 CPU s at tt / ss / ff against 1,012 / 1,005 / 1,286 s in CI.
**Fix:** the lane's model phase runs at nice 19 (was 10): its runs wait for the model benches'
almost wholly, instead of sharing the cores with them at one priority; the model benches keep
the CPU first, as before (docs/notes/ci-bench-schedule.md).

## 2. KLU for the ring runs, with Sparse where KLU's operating point fails

The 39 ring decks of that CI run (13 a corner), each run under KLU and under Sparse side by
side, 8 at a time: KLU took 12 to 38 % less CPU (a deck's ratio 0.62 to 0.92; 0.157 for the one
that failed), and every rising crossing of I after 1.5 ns lies within 4 fs of Sparse's (0.1
ppm over the run: tt band 3, ss band 0, ff band 7, ss push_dd_lo, tt push_cc_hi compared
crossing by crossing). One deck failed: ss band 5, "Transient op failed, timestep too small"
at harx_bias's xq1 after gmin and source stepping (source stepping's "singular matrix" at
stage 4's xqs1 base); the same deck runs under Sparse (dynamic gmin stepping completes). The
earlier trial (docs/notes/ci-cost-without-store.md) failed on ss push_dd_lo the same way.
**Fix:** every ring deck carries `.option klu`, and model.sh writes its Sparse copy beside it;
a run whose KLU log shows the failed operating point and no time point runs the Sparse copy
(the KLU log stays as deck_klu.log, solver.txt names the solver); any other failure fails the
run, as before. The bench prints ring_runs_klu and ring_runs_sparse. (Since then every bench
runs ngspice through benches/lib/ngspice_run.sh, which writes the Sparse copy itself and runs
it on any failed KLU run or KLU log that fails a check, not only a failed operating point;
deck_solver.txt names the solver.)

## 3. Shorter windows for the faster bands

Band 0 is the slowest band at every corner (2.54 GHz at ss, vfine 0.7 V: the slowest point of
all); the 1.6 ns windows were sized so that each half holds two of its periods, which the
settled check (f over the halves within 0.1 %) needs. Each band above runs at least 1.094 times
as fast as the one below at every corner and fine voltage (the tuning tables of the same CI
run), so band b's windows are 1.6 ns x 0.914^b (band 7: 0.85 ns, 4.6 periods at ss), the
settles 0.5 ns and the first window's start 1.5 ns as before: 9.45 ns a tuning run on the mean
against 11.5. A window too short for its band fails the bench (a half without two crossings
has no frequency).

What it moves: the later plateaus are measured earlier after the ring's release, before more
of its thermal drift (about -400 ppm over 12 ns, docs/notes/model-bench-cost.md): the tuning
points move by 0 to +251 ppm (band 0 not at all, band 7 at tt the most), the frequencies'
resolution at band 7 (4.6 periods or more a window) stays within the 10 to 20 ppm of that note.

## Result at one corner at a time (signoff sim ... model, the three corners side by side)

| corner | block CPU s (was, in CI) | ring runs CPU s (Sparse, old windows, 8 at a time) | ring runs under Sparse | bench wall | bench user + system |
|---|---|---|---|---|---|
| tt | 731.2 (1,107.7) | 643.0 (774.5) | 0 of 13 | 7:56 | 1,028 s |
| ss | 723.0 (1,121.7) | 606.7 (793.3) | 1 of 13 (band 5) | 7:06 | 874 s |
| ff | 883.8 (1,379.3) | 794.5 (1,021.9) | 0 of 13 | 7:07 | 878 s |

The figures against the CI run of 73fead9 (tt / ss / ff): ring_low, ring_high, pushing,
pushing_vdd and ctle_boost to their printed digits or within 0.3 %; the hand-over the same at
tt (band 3, 1.23777 V) and ff (band 0, 1.25581 V), at ss band 6 at 0.904801 against 0.90747 V;
lock_us 29.93 / 36.55 / 31.12 (was 27.52 / 34.99 / 32.96); trim_error 620.6 / 231.0 / 603.8 ppm
(was 252.1 / 423.0 / 603.7: where the trim stops on its pulse grid moves with the table, within
harx_seq's bound of 852 ppm); jtol 4.155 / 2.090 / 2.740 UI (was 4.228 / 2.088 / 3.128; the
estimate's spread over seeds is 14 %, docs/notes/model-jitter-tolerance.md).

**Estimate for a whole CI run** (not yet run): about 2,500 CPU s less than 73fead9's (nine sets
at about 930 s each, model run and measurements included, against about 1,210), so about 17,100
CPU s, 4.8 CPU-hours: **the aim of 3.5 CPU-hours is still missed**, and on a machine of 2 cores
the run would need at least 143 minutes. What is left: the three lane transients (5,356 s), the
nine sets (about 8,300 s), the rest (about 3,300 s: word 6 x about 200, iq 10 samples, the
model's C++ runs 9 x about 100, builds and tests).

## Third attempt: the lane's driver edges linear again

The ramp edges that docs/notes/lane-runtime.md measured (17 to 18 % fewer iterations) and that
waited for whole lane runs on the present harx_bias: harx-meas prbs7 writes each edge as a
linear ramp again (two PWL corners, the same 25 ps 20-80 % time; commit c0dac3f), for the lane,
the model's pulse run and the word bench alike. `signoff sim signoff/harx.toml lane word
--corner C` in clones of c0dac3f, the three corners side by side (with the logic tables' three
model benches beside them for their first quarter of an hour):

| corner | lane time points / iterations (73fead9's CI) | transient as ngspice counts it | eye mV / UI | wander UIpp | model agreement | Vce margin V |
|---|---|---|---|---|---|---|
| tt | 23,794 / 101,459 (30,933 / 123,858) | 1,325 s (1,827) | 467.1 / 0.788 (466 / 0.786) | 0.167 (0.144) | 15.3 % (15.4) | 0.2091 (0.209) |
| ss | 19,841 / 80,053 | 1,056 s (1,644) | 363.5 / 0.691 (354 / 0.687) | 0.139 (0.149) | 18.3 % (18.7) | 0.2873 (0.287) |
| ff | 18,618 / 115,467 | 1,465 s (1,885) | 516.4 / 0.868 (518 / 0.866) | 0.169 (0.115) | 4.4 % (4.6) | 0.1644 (0.165) |

0 errors in 504 bits and 0 in 60 word bits at every corner, energy 13.121 pJ/bit at tt (13.12);
word_stage 0 errors at tt, ss and ff. The transients cost 22 to 36 % less. The clock's wander
moved most: +0.023 UIpp at tt and +0.054 at ff, -0.010 at ss, every corner inside the 0.2 UIpp
limit (ff's margin from 0.085 to 0.031 UIpp). The bang-bang loop takes another path from
another step sequence (docs/notes/lane-runtime.md saw 0.007 UIpp at tt on one bias); which of
the two paths is nearer the silicon's is not known, and a spread of this size over step
sequences is the figure's own uncertainty at this bit count. The model's figures move through
the pulse response only: jtol 4.33 / 2.13 / 3.11 UI at tt / ss / ff (the logic tables' runs of
c0dac3f), every other model figure as in the second attempt.

## The shorter windows withdrawn

A bench of the drawn ring's (benches/ring/ring.sp) found that a ring held by ring_en and
released reads its top band 0.14 % high at ss over 2 to 5 ns against its settled frequency:
each off band switch's node takes the output's mean step at the release and relaxes through its
100 kohm keeper in about 7 ns (docs/notes/ring-extraction-bench-release.md). The tuning runs
start the same way, so their later plateaus carry part of that settling, and the shorter
windows above read them earlier: the 0 to +251 ppm moves of section 3 are that settling, not a
better reading (the model-bench-cost note's "thermal drift" of -400 ppm over 12 ns is likely
the same settling; not separated). The windows are back to 1.6 ns for every band (KLU and the
nice 19 stay): the tables' error against the settled ring is then the former one, and removing
it (a start that leaves the switch nodes at their running level) is open.

## The whole CI run of 0d32ad8 (all three attempts in)

`.ci/run` on a clean clone, empty HOME, nothing else on the machine, 05:58 to 06:57: SIGNOFF
OPEN (spec 25 of 30, the five flow rows; faults 3 of 3), exit 0. **59.0 minutes of wall, 16,080
CPU s (4.47 CPU-hours)** against 72.2 minutes and 19,677 s for 73fead9. The nine sets of block
runs 7,809 CPU s (9,719), the three lane transients 3,910 s (5,356), the rest about 4,360 s.
Set-up 2.2 minutes, spec 43.3, faults 13.4. The lanes ended at 41.3 / 36.5 / 43.3 minutes
(tt / ss / ff) of their 100, the model benches at 9.6 / 9.8 / 11.0 of their 20: ff's past half.
The lanes' block runs at nice 19 began when the model benches' ended (06:11 to 06:13) and their
transients at 06:19 to 06:20; from then on the three transients ran alone on the machine for
about 20 minutes. So the 60 minutes are met and the 3.5 CPU-hours are not: the three transients
(1.09 CPU-hours) and the nine sets (2.17) alone come to 3.26, before the word benches, the iq
samples, the model's C++ runs, builds and tests.
