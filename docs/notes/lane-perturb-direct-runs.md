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

**Later** (docs/notes/lane-ss-att2-bias-stop.md). The attempt-2 CTLE's ss deck of e14ab66's tree,
run again, stopped at 6.2015e-08 s naming XQS to the digit; the same netlist from the present
model bench's hand-over (vctl 1.03216 V against 1.02594 V) ran the whole window at ss.
