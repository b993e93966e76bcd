# The iq bench under KLU on the extracted ring: a sample whose operating point KLU reached only by true gmin stepping

**Seen.** In the whole CI run of commit a778546 the iq bench stopped on tt sample 9: "ngspice
reported a singular matrix that gmin stepping did not resolve on iq.sp". Its KLU log: a
singular matrix at an inner node of a PD latch HBT (q.xpd.xup.xqa4 base), dynamic gmin stepping
failed, true gmin stepping completed, and the transient ran. The bench's log check
(benches/lib/ngspice_singular_check.awk) accepts a singular matrix only where dynamic gmin
stepping then completes, and the Sparse fallback added the same day ran only where KLU's
operating point failed outright (ss sample 4, ff sample 1 by hand).

**Cause.** The fallback's condition was narrower than the log check: a KLU run that converged
by a path the check refuses failed the bench instead of running again under Sparse.

**Fix.** Any KLU run that exits non-zero or whose log does not pass the bench's checks runs
again under Sparse (iq_sparse.sp; iq_klu.log and iq_klu_check.txt stay), which must pass every
check; solver.txt said which ran. `signoff sim signoff/harx.toml iq --corner tt --samples 10`:
10 of 10 samples, sample 9 under Sparse, worst 1.202 deg (sample 6). The whole CI run was not
made again on it.

**Now.** The fallback and the checks live in the benches' one ngspice runner,
benches/lib/ngspice_run.sh, which every bench that runs ngspice calls (the model bench's ring
decks, the lane deck and this bench's ring deck are the decks under KLU): a KLU run that fails
or whose log fails any check runs again as the deck's Sparse copy (iq_sparse.sp here), which
must pass every check; iq_klu.log and iq_klu_check.txt stay, and iq_solver.txt says which
solver served (`klu`, or `sparse after klu:` and the KLU run's first refused check). The
runner's checks are the union of those the benches made before it (its header lists them).
Through the runner, `signoff sim signoff/harx.toml iq --corner tt --samples 10 -j 3` (the
circuits of commit 4156c17, 393 s of wall): 10 of 10 samples, sample 9 under Sparse again (its
KLU log: a singular matrix that dynamic gmin stepping did not resolve), worst 1.2016 deg
(sample 6), as before. ss and ff were not run through it.
