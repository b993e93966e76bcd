# KLU's operating point on the extracted ring at tt: rshunt

**Seen.** The model bench on the drawn ring's extraction at tt (`signoff sim signoff/harx.toml
model --corner tt`, 2026-12-21) did not finish within its 20 minutes: every ring run's KLU
operating point failed ("singular matrix: check node xring.xs1_sa", then dynamic and true gmin
stepping, source stepping and the transient operating point, "trouble with xbias.xq1"), and
each ran again as its Sparse copy, which took 610 CPU s a tuning run against 110 to 130 s
under KLU at ss, where KLU's operating point held.

**Cause.** The extraction adds about 1,900 coupling capacitors and leaves inner nodes with no
DC path but gates and capacitors while the ring is held; KLU found the matrix singular where
Sparse's pivoting went on. Sparse itself is about five times slower than KLU on the larger
matrix.

**Fix.** `.option rshunt=1e12` in the ring decks (1 pS from every node to ground; the band
keepers are 100 kohm, the hold gate's pull-up about 190 kohm): KLU's operating point of band
0's deck at tt then converges by dynamic gmin stepping in 14 s and equals Sparse's (vbn, ci_p,
ci_n, o1_p, o2_p to 7 digits, vref within 2 uV). The Sparse copy stays as the fallback.
