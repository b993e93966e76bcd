# Model bench: one set of block runs a corner, and shorter tuning and pushing windows

**Removed: the store of block runs (Fix 1 below).** Benches share no results and write no
cache. The store let the benches `model` and `lane` at one corner take each other's block runs
and link-model output, keyed by their inputs: the figures one of them printed came from
simulations made by the other, which is such a cache whatever folder it lives in.
benches/model/blockstore.sh, its use in benches/model/model.sh, the comment in
benches/lane/lane.sh and its test (CTest bench.blockstore, tests/benches/test_blockstore.sh) are
gone: the lane and the model bench each make every block run and the model run whose figures
they print, in their own run folders, and `block_runs_reused` is no longer printed. That puts
back three sets of block runs in a whole CI run (about 3,300 CPU s); what was done about that
cost is in docs/notes/ci-cost-without-store.md. Fix 2 (the windows) stands. What follows is
the history of the store as it was.

**Seen.** In the whole CI run of commit a560ce4 (87.7 minutes, 6.9 CPU-hours) the model bench's
block runs were made nine times: by the bench `model` and by the bench `lane` (whose first
phase is the same script) at tt, ss and ff, and by the fault ring_band_bit at each corner;
1,450 to 1,810 CPU s each, more than half of the run's CPU. The lane's set and the model
bench's set at a corner are the same runs on the same inputs: the same header (signoff names
the bench only in the cells file's first comment line), the same cells, scripts and tools, so
they give the same figures to the last digit.

**Fix 1: one set for each set of inputs.** benches/model/model.sh keys its block runs and its
link-model run by a hash of every input they read (its header gives the list), under
STORE/KEY (first build/blockruns/KEY; since the review below, inside signoff's folder for the
run). The first run to take KEY's lock (flock) makes them in its own folder and
stores its blocks/, model_out.txt and all it printed; the next run at the same inputs waits
on the lock, copies them and prints the same lines, then `block_runs_reused = 1` and a comment
naming the run that made them. A failed run stores nothing. The lane no longer starts its
model phase at nice 10 (the reason, six copies of the same runs competing with the model
benches, is gone). `make test` empties build/blockruns before signoff runs. The fault's copy
has other cells, so its key differs and it makes its own set.

Checked (signoff sim at tt, this machine with other runs beside it, load 4 to 8):
the model bench made its set in 560 s of wall (1,445.3 CPU s); a second `signoff sim ... model
--corner tt` ended in 12.7 s with every figure identical (diff of the two command logs: only
`block_runs_reused`); the lane bench at tt then reused the model bench's set (its
model_figures.txt: `block_runs_reused = 1`, the same handover). The first key was different
for the lane (the cells file's first line, "* The cells of bench lane"), so the key takes the
header and the cells without their comment lines, and the tools by content, not by path (so
that copies of the tree can share a store). `make lane-perturb` (tools/lane_perturb.sh) linked
every copy's build/blockruns to one store under build/perturb (the maxstep4p copy reused the
committed copy's runs); that went with the review below.

**Fix 2: shorter windows where the static rises removed the drift.** Every cell HBT now sits at
a static temperature rise (docs/notes/hbt-static-rise.md), so the ring no longer drifts by
hundreds of ppm after its release as it did with self-heating (docs/notes/model-bench-cost.md).
The tuning runs' windows go from 2 ns to 1.6 ns (each plateau's window still starts 0.5 ns after
its step; a band's run 12 ns in place of 13.5 ns), and the pushing runs from 8 ns to 5.5 ns
(f over 1.5 to 5.5 ns, 20 cycles at 5 GHz; the least-squares fit's resolution, which
push_res_* print, grows about as the window's length to the power 1.5).

- 1 ns windows stopped the bench at tt: harx-meas freq found one rising crossing of band 0's
  first plateau's half window (0.5 ns at 3.3 GHz); a frequency needs two. 1.2 ns stopped it at
  ss on band 2 at 0.7 V (2.98 GHz, half window 0.6 ns). A window of length L holds at least
  floor(L / T) crossings, so each half (the settling check compares the halves) must be at least
  two periods of the lowest band: 2 x 0.394 ns at ss's 2.54 GHz, hence 1.6 ns.

**Figures** (signoff sim, the machine's other load 4 to 8; "before" the run at tt with 2 ns
and 8 ns windows, the committed script then):

| run | block CPU s | block wall s | tuning run CPU s | pushing run CPU s |
|---|---|---|---|---|
| tt, 2 ns / 8 ns (before) | 1,445.3 | 560 | 123 to 127 (the three read) | - |
| tt, 1.2 ns / 8 ns | 1,101.7 | 429 | 63 to 94 | 74 to 82 |
| ss, 1.6 ns / 5.5 ns (as committed) | 1,057.6 | 398 | 85 to 94 | 45 to 51 |
| ff, 1.6 ns / 5.5 ns (as committed) | 1,189.5 | 457 | - | - |

At tt the 1.2 ns windows moved the tuning table by -13 to +198 ppm against the 2 ns windows
(the later, higher bands most: the plateaus are measured earlier after the release, so what
drift is left, about 0.02 % at band 6, counts less), the model's trim error from 754.9 to
360.3 ppm, lock unchanged at 34.03 us, jtol_uipp from 16.94 to 18.0 (the seeds' spread,
docs/notes/model-jitter-tolerance.md), ring_low and ring_high by 12 and 56 ppm. At ss with
1.6 ns and 5.5 ns, against the CI run of a560ce4 (2 ns, 8 ns): ring 2.540 to 5.933 GHz (2.54 to
5.93), pushing 53.71 MHz/V (53.8) with a resolution of 1.90 MHz/V, pushing from vdd 386.7
(387) at 3.17 MHz/V, lock 28.36 us (29.0), trim error 371.8 ppm (860), jitter tolerance 0
(0). At ff likewise: ring 4.311 to 10.579 GHz (4.31 to 10.58), pushing 19.12 MHz/V (19.3),
from vdd 1,311.6 (1,312), lock 29.89 us (29.9), trim error 889.9 ppm (887), jitter tolerance 0
(0), the hand-over at band 0 and 1.3106 V (band 0, 1.311 V). The whole CI run's figures at every corner are in README.md.

**In the whole CI run of commit a6f4fe6** (`.ci/run` on a clean clone with an empty HOME,
10:51 to 12:05, one lane transient of another run beside it from about 11:00 to 11:45): the
three lanes took each corner's key first and made the sets (block runs 871 / 742 / 747 s of
wall and 1,620 / 1,313 / 1,326 CPU s at ff / ss / tt, beside the iq, word and startup benches);
the three model benches waited on the lock and reused them (`block_runs_reused = 1`), ending
678 / 611 / 731 s after they started at tt / ss / ff, inside their 20-minute bound but above half
of it. The whole run took 73.3 minutes of wall and 5.40 CPU-hours (user 19,237 s, system 220 s),
against 87.7 minutes and 6.9 CPU-hours for a560ce4: the spec check 2,957 s (4,058), the faults
1,248 s (1,038; the ring_band_bit fault's model bench makes its own set at every corner, its cells
differ).

**Review: a store outside signoff's run let figures outlive it.** build/blockruns lived beside
signoff's folders, not in them: `make test` emptied it, but a `signoff run` started any other way
(by hand, twice in a row, or by another CI command) would have printed model figures made by an
earlier run, from the same inputs by the key, yet by no simulation of that run. **Fix:** the
store is NAME/blockruns inside signoff's own folder for the run (benches/model/blockstore.sh,
blockstore_dir: the run folder's NAME/spec/BENCH/CORNER layout, as signoff writes it for a run,
a sim and each fault's run; any other folder gets a store of its own and shares nothing).
signoff empties that folder when a run starts, so the store lives exactly as long as the run,
and `make test`'s emptying step and lane-perturb's shared store are gone (its copies' lanes each
make their own set again). Tested by CTest bench.blockstore (five cases for where the store
lives) and one `signoff sim signoff/harx.toml model --corner tt` (below); the whole CI was not run
again after this change.
The check: `signoff sim signoff/harx.toml model --corner tt` at 12:18 put its store in
build/signoff/harx.sim.model/blockruns (none under build/ outside signoff's folder), made its set
(1,183 CPU s, 455 s of wall) and printed every figure as the tt model bench of the CI run of
a6f4fe6 did (diff of the two command logs without the cost lines).
