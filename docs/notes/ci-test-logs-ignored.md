# CI: the runner's test logs were never committed

**Seen.** The first clean-clone `.ci/run` after the ngspice runner joined stopped in the unit
tests: CTest `bench.ngspice_run` failed with "the log tests/cases/ngspice_run/clean_sparse.log is
missing or empty" (86 passed, 3 failed, two of them the listed sweeps), so `make test` never
reached `signoff run`. The test passed in the working tree that wrote it.

**Cause.** `.gitignore` ignores `*.log` (ngspice's run logs are simulation output), and the
runner's known-answer logs in tests/cases/ngspice_run/ are `.log` files: `git add` skipped them
without a word, and only the case folder's README.md was committed.

**Fix.** `.gitignore` keeps `*.log` out everywhere but under tests/cases/ (`!/tests/cases/**/*.log`),
the twelve logs are committed, and the test passes in a fresh clone. A test input is checked in a
clone, not in the tree that made it.
