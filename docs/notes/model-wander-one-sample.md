# model: one lane start's clock wander is one draw of a spread

**Seen.** On the bench tables (tests/cases/model, written for the logic's bench), the model's
lane-like start (band 4 and vctl 1.0602 V, the hand-over codes that a stand-in of the logic
gave before rtl/ compiled; ring and loop released at 0.1 ns, PRBS7, the lane's 504-bit window)
printed a clock wander of 0.222 UIpp. Dropping one of the two midpoint
iterations of the ring's edge predictor, a change of the edge times of third order in the
quarter period (well under a femtosecond), moved the figure to 0.168 UIpp.

**Cause.** At lock the Q edges sample the data's transitions, where the sampler input is near
0 V: a minute change of one edge's time can flip one edge decision, and from there the
bang-bang loop takes another path. The peak-to-peak of one path over one 504-bit window is one
draw from a spread, in the model and in the transistor lane alike.

**Fix.** The model prints the lane's own start (model_clock_wander_uipp) beside the median and
the worst over 16 starts with the ring released 12.5 ps apart (model_clock_wander_median_uipp,
model_clock_wander_max_uipp). On the bench tables with the Verilated rtl/ (hand-over at band 4,
1.0596 V): 0.194 UIpp for the lane's own start, 0.177 to 0.214 UIpp over the 16, median 0.195.
On the tt block runs of the model bench (hand-over at band 4, 1.052 V): 0.164 UIpp for the
lane's own start, 0.151 to 0.214 over the 16, median 0.163, beside the transistor lane's
0.161 UIpp at tt (whole CI run of commit 8dcad3e, which started from band 3 at 1.393 V). A
loop is sized from the worst of the 16, and the lane's single figure is read against the
spread.
