# layout: Via1 arrays at the least spacing fail V1.b1

**Seen.** The first harx_cml_buf, checked alone with the kit's deck (run_drc.py,
`--no_density`), failed V1.b1 only (2,092 markers): every rail and every wide Via1 pad had been
filled with Via1 at 0.41 um pitch (0.19 um cuts, 0.22 um apart, the V1.b spacing).

**Cause.** V1.b1 asks 0.29 um between the Via1 of an array of more than three rows and more
than three columns, in one direction at least. The rails (2 um high) held four rows or more.

**Fix.** Leaf arrays keep 0.22 um but at most three rows where there are more than three
columns (via12 among the leaf functions of layout/harx_ring.py, over cuts); the rails come from
harx_ring.rails (two rows). The kit deck and signoff's drc then found no violation on
harx_cml_buf, harx_ring_dummy and harx_ring_ref.
