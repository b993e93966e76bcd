# The jitter tolerance plot: its 0.4 MHz run did not end in 80 CPU minutes

**Seen.** `make plots RUN=... JTOL_CORNERS=tt` on the CI run of 80a83e7 (2026-12-22, the model
bench's tt block runs; tools/plot_jtol.py, one harx-model run a SJ frequency, three at once at
nice 19 beside a release run): the runs at 1 to 200 MHz ended; the run at 0.4 MHz had used 80
CPU minutes and not ended when it was stopped, so docs/plots/jtol.png stays the plot of the CI
run of a6f4fe6 (the former ring and CTLE, the estimate of its attempt 4), as provenance.tsv
says. An earlier try on the CI run of d7fdc51 stopped the same run after 17 minutes.

**Cause (not measured run by run).** At 0.4 MHz the tolerance lies far above the specification's
point (4.4 UIpp at 4 MHz on these blocks), the bisection climbs toward the search's top of 64
UIpp, and each trial must cover SJ periods of 2.5 us (25,000 bits) with the placed PRBS31
runs at every phase bin.

**Fix.** The scan runs from 1 MHz (tools/plot_jtol.py's FREQS_HZ: 1, 2, 4, 10, 20, 40, 100
and 200 MHz; the plot's axis and the datasheet say so). At 1 MHz the tolerance already lies at
the search's top (64 UIpp: "at least"), so the curve below it carries no figure that 0.4 MHz
would add. Made on the model bench's block runs of the CI run of 80a83e7 (2026-12-22 13:17,
four harx-model runs at once at nice 19): all eight runs at tt ended within about 8 minutes;
tt 64 / 13.4 / 4.41 / 0.777 / 0.117 / 0.131 / 0.165 / 0.177 UIpp from 1 to 200 MHz (the
4 MHz point is the row jitter_tolerance's 4.41). The dip at 20 to 40 MHz below the 0.15 UIpp
that the row asks at 4 MHz stands as a datasheet risk. The same scan at ss and ff (13:25, eight
runs at once) ended every frequency from 2 MHz up, but its 1 MHz runs at ss and ff had used 14
and 12 CPU minutes and not ended when they were stopped (13:42); the scan is made at tt
(tools/plots.sh's default). docs/plots/jtol.png was then made by `make plots` on the CI run of
d7715ee (whose model benches' block files equal those of 80a83e7 byte for byte): the same eight
figures.
