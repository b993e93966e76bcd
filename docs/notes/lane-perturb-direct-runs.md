# Perturbed lanes: the five that `make lane-perturb` did not finish, run from their decks

**Seen.** Of the nine lanes of `make lane-perturb` (docs/notes/lane-perturb-results.md, the
circuits of commit e14ab66 with that tree's model bench), four ran their whole window: the
committed circuits at tt, ss and ff and the attempt-2 CTLE at tt. The other five were ended at
04:41 with the session of the worker that had started them (the attempt-2 CTLE at ss in its
operating point, at ff at 46.3 ns; the 4 ps step at tt at 28.9 ns, at ss and ff not begun),
without a stop of their own.

**Run.** Each lane deck as its lane bench had written it (lane.sp with its `.ic` include from
the Sparse operating-point run, KLU, in build/perturb of that worktree), copied and run by
ngspice alone, 05:38 to 06:22, beside the CI run of a560ce4; for the 4 ps step at ss and ff,
the committed lanes' decks with the transient's largest step 5 ps changed to 4 ps (what the
perturbation's patch changes in lane.sh). Figures by the lane bench's own harx-meas calls (the
same windows: streams and words compared over 17.5 to 67.9 ns, the eye and the wander over
15.9 to 66.3 ns), checked first on the committed tt lane's tables, which gave its bench's
figures to the digit.

| corner | case | lane transient | errors / bits | word errors / bits | eye mV / UI | wander UIpp |
|---|---|---|---|---|---|---|
| tt | maxstep4p | completed (126,653 iterations) | 0 / 504 | 0 / 60 | 457.9 / 0.769 | 0.128 |
| ss | ctle_att2 | **stopped at 62.015 ns**: "Timestep too small ... trouble with xfront.xbias.xqs" | - | - | - | - |
| ss | maxstep4p | completed (116,538 iterations) | 0 / 504 | 0 / 60 | 301.8 / 0.591 | 0.199 |
| ff | ctle_att2 | completed (140,402 iterations) | 0 / 504 | 0 / 60 | 512.1 / 0.864 | 0.131 |
| ff | maxstep4p | completed (145,481 iterations) | 0 / 504 | 0 / 60 | 514.3 / 0.887 | 0.143 |

**What it shows.** Eight of the nine lanes carried their whole window with every HBT at a
static rise. The attempt-2 CTLE at ss stopped the way the self-heated lanes did, at a step
into an edge, naming harx_bias's XQS, whose thermal network is off: so the stop's mechanism is
not, or not only, the thermal NaN. Its origin (which quantity goes non-finite, and why no
smaller step recovers) is not found; the committed circuits, the bench's own lanes at every
corner and the 4 ps step at every corner run through. Open: the cause of the ss stop, and the
table of the target itself, which wants its nine lanes run again in one pass.

## The pass of commit 7b483c2, and the attempt-2 CTLE at ss on the newer trees

**Run.** `tools/lane_perturb.sh --jobs 9 --max-ngspice 8` (what `make lane-perturb` runs, with
more lanes at once) on copies of the tree at commit 7b483c2 (the block-run store shared by the
copies), from 09:27 UTC. Its slot count let one lane start while the model phases of two ran,
so at 09:50 its controller was stopped and the five lanes not started were started by a second
call, `--keep-trees --jobs 9 --max-ngspice 20 ctle_att2_ss ctle_att2_ff maxstep4p_tt
maxstep4p_ss maxstep4p_ff`.

**What it gave.** The committed circuits at tt, ss and ff and the attempt-2 CTLE at tt ran their
whole windows (the table in docs/notes/lane-perturb-results.md, written by the second call at
10:50: 0 / 504 and 0 / 60 each; eyes 460.8 / 299.4 / 512.1 mV and 0.770 / 0.592 / 0.884 UI;
468.6 mV and 0.786 UI with the attempt-2 CTLE at tt). maxstep4p at tt ended with exit 0 at about
10:40 (its done line; its figures are not in the table, see below). The other four were at 52 to
65 ns of their 68.3 ns (the attempt-2 CTLE at ss at 61.73 ns at 10:41, short of the 62.015 ns
where the stop of e14ab66 fell) when they were destroyed: a process of the first call was still
alive after its controller was stopped, went on through the first call's list, and from 10:43
removed the folders of the five lanes the second call had started and started them again
(`rm -rf build/perturb/CASE` before each start). Those restarts were stopped at 10:51. So the
table's "did not end" rows for ctle_att2 at ss and ff and maxstep4p at ss and ff are lanes
removed while they ran, not numerical stops, and maxstep4p at tt's row is a finished lane whose
folder was removed before the table was written. None of the nine stopped on "timestep too
small".

**Rule.** The target's controller is stopped with its whole process group (kill -- -PGID), or
not at all while its lanes run.

**The attempt-2 CTLE at ss on the newer trees** (runs in /work/runs/ss_stop, outside the
tree): on the tree of commit e14ab66 with the attempt-2 patch, `signoff sim ... lane --corner ss`
stopped again at 62.015 ns ("Timestep too small; time = 6.2015e-08, timestep = 6.25e-24:
trouble with xfront.xbias.xqs"; hand-over band 7 at 1.02594 V): the stop repeats on that tree.
On the tree of commit cbe9e6d with the same patch the lane bench first failed after its model
phase on its own log check, a false failure (docs/notes/bench-log-check-stdout-order.md, fixed
in benches/lib/ngspice_singular_check.awk); the lane then rerun in the same folder by a copy of
the bench script with the check mended and the model phase's figures kept carried its whole
window: 0 / 504, 0 / 60, eye 358.1 mV and 0.689 UI,
wander 0.166 UIpp, 30,451 time points, 2.96 CPU s a bit (band 7 at 1.03216 V). The committed
circuits at ss with the fixed check carried theirs too. The cause of the stop on e14ab66's tree
is not found (docs/notes/lane-ss-att2-bias-stop.md): the two trees' circuit files differ only
in comments, and the two decks only in the starting vctl (1.02594 against 1.03216 V), so the
stop belongs to one step sequence.

**Open.** One pass of the target in which all nine lanes end on their own, on the committed
tree.
