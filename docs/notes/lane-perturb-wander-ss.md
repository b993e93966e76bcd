# Lane: the clock's wander at ss with a 4 ps largest step

**Seen.** In the pass of `make lane-perturb` on commit 6cfd319 (docs/notes/lane-perturb-results.md)
the lane at ss with the transient's largest step at 4 ps in place of 5 ps (the case maxstep4p)
carried its whole window with 0 / 504 and 0 / 60 errors and an eye of 301.7 mV / 0.592 UI (the
committed lane: 299.4 mV / 0.592 UI), but its recovered I clock wandered 0.206 UIpp against the
row clock_wander's 0.2 (the committed lane at ss 0.158, at tt 0.128 with 4 ps against 0.147 with
5 ps, at ff 0.143 against 0.135).

**Reading.** Not a numerical stop, and not the committed lane's figure, but a measure of the
margin: the same circuit with a smaller step (a more accurate transient) moves the wander by
+0.048 UIpp at ss and by -0.019 and +0.008 at tt and ff, so at ss the committed 0.158 UIpp
leaves about the step's own effect as margin. The bang-bang loop's dither is (2D + 1) df / f^2
(D the loop's latency in clock periods, df = Icp R1 Kvco the proportional step): the wander
follows the loop's latency and step, which were sized for the row at ss without margin.

**State.** Open, as a margin: the loop sized on the model for clock wander and jitter tolerance
together, with the figure at every corner below the row with margin, is the next step for this
row; nothing was changed here. Not analysed: which of the 4 ps run's steps moved the crossings.
