# Lane: a time column that stops rising at 9 digits

**Seen.** In the pass of `make lane-perturb` on commit c023ff8 (tools/lane_perturb.sh --jobs 6
--max-ngspice 10), the lane of the attempt-2 CTLE at ss carried its whole transient (ngspice's
"Total analysis time" 2002 s, no stop) and then failed in its measurement: `harx-meas compare:
streams.txt: scale does not increase at row 25402`. Around 62.0149714 ns the transient's step
fell to about 1e-16 s (rows 25401 to 25405: 6.20149713e-08, 6.20149714e-08, 6.20149714e-08,
6.20149716e-08), the same instant at which that lane's transient stopped on the tree of
e14ab66 (docs/notes/lane-ss-att2-bias-stop.md); this time the step recovered. wrdata writes
9 significant digits by default, so two time points 1e-17 s apart print alike, and the compare,
which requires a rising time column, fails (as a check that cannot read its input must).

**Cause.** The tables' precision, not the circuit or the compare: a rising time column needs
as many digits as the smallest step takes (62 ns / 1e-16 s is 9e8: 10 digits at least).

**Fix.** Every bench deck that writes a table with wrdata (lane.sh, model.sh, word.sh, iq.sh)
sets `numdgt=15` first: ngspice then writes 15 digits after the point (1.000000000000000e-14),
which resolves 1e-16 s at 62 ns with room. Only the tables' format changes; the simulation does
not. The lane of the attempt-2 CTLE at ss was run again with it (docs/notes/lane-perturb-results.md).

**Result.** The same lane (the attempt-2 CTLE at ss) run again by `tools/lane_perturb.sh --jobs 1
ctle_att2_ss` in a copy of commit c83d085: its transient completed again (no stop) and every
figure was measured: 0 / 504, 0 / 60 word bits, eye 357.2 mV / 0.689 UI, wander 0.176 UIpp, all
its rows met (docs/notes/lane-perturb-results.md, its row names that copy).
