# The benches' one ngspice runner

**Seen.** Eight benches ran ngspice and read its log each in their own way (the design review
before release, section 7): the model bench fell back from KLU to Sparse only where KLU's
operating point failed and no time point was taken, the iq bench on any refused KLU run
(docs/notes/iq-klu-fallback.md), the lane not at all; word, startup and the design benches
refused any singular matrix, the others read it by benches/lib/ngspice_singular_check.awk; each
start-up file held its own subset of settings. The model bench's 13 extracted-ring runs a set
could stop the way the iq bench's tt sample 9 did in the CI run of a778546.

**Fix.** benches/lib/ngspice_run.sh (`ngspice_run [options] FOLDER DECK [LOG]`, sourced), which
model.sh's run_one, lane.sh, iq.sh, word.sh, startup.sh, bias_loop.sh, ring_powerup.sh and
decap.sh call for every ngspice run:
- one `.spiceinit` for all: `set num_threads=1`, `ng_nomodcheck`, `norefvalue`, `numdgt=10`
  and the kit's four compiled models (the union of the eight start-up files; every deck that
  writes a table sets numdgt=15 itself, and `$&vec` in an echo prints six digits whatever
  numdgt says, so no bench's printed figure changes form);
- the union of the benches' log checks, for every bench: error, fatal, `error:`, aborted,
  interrupted, timestep too small, op failed, a failed measure, `failed to`, out of interval,
  no such vector, KLU's "cannot create a new element"; the singular-matrix reading of the awk
  check, or any singular matrix refused (`--any-singular`: word, startup and the design
  benches, as before); and two checks none had: at least one analysis ran, and every analysis
  that started printed its "No. of Data Rows" (ngspice-45 drops a .noise under KLU with
  "noise simulation(s) aborted" and exit code 0); the solver named in the log is the deck's;
  each `--output` table is removed before the run and must be there after it (the model bench
  names every wrdata and print file of its decks, the lane its five tables, the iq bench its
  wave table, word, bias_loop and decap theirs);
- the fallback: a deck with `.option klu` whose run fails or whose log fails any check runs
  again as its Sparse copy (DECK_sparse.sp, that one line removed), which must pass every check;
  DECK_klu.log and DECK_klu_check.txt stay, DECK_solver.txt says `klu`, `sparse` (no KLU in the
  deck) or `sparse after klu: REASON`. A deck without KLU that fails is not run again. The model
  bench counts its ring runs from these records (ring_runs_klu, ring_runs_sparse).

What changed for each bench: the model bench's ring runs and the lane deck now fall back on
any refused KLU run (the lane had no fallback: a fallback of the lane costs a whole Sparse
transient, about 1.5 times the KLU one, and only a failure early in the KLU run leaves room
for it within the lane's bound); every bench now refuses a log without a finished analysis
and the error forms that only some benches read before.

Tests: ctest bench.ngspice_run (benches/lib/test_ngspice_run.sh): the logs of
tests/cases/ngspice_run/ through the checks, the runner with a stub ngspice (clean runs, the
fallback on a failed KLU run and on a refused KLU log, a Sparse copy that fails after it, a
failed deck without KLU not run again, missing and stale outputs, wrong calls), and the real
ngspice on kit-free RC decks (a KLU transient against its known answer, a .noise under KLU
that falls back and gives kT/C).

**Runs through the runner** (this worktree, the circuits of commit 4156c17 with the drawn
ring's extraction, 2026-12-21, one bench at a time at tt; figures as README's table gives
them, the same to its last digit where it gives one):
- `signoff sim signoff/harx.toml word --corner tt`: 0 errors / 160 bits, phase_ok 1,
  vce_margin_v 0.323; 192 s of wall.
- `signoff sim signoff/harx.toml startup --corner tt`: bias_startup 100.15 / 97.85 uA at -40 /
  125 C; 77 s.
- `signoff sim signoff/harx.toml iq --corner tt --samples 10 -j 3`: worst 1.2016 deg (sample 6),
  sample 9 under Sparse after its KLU run was refused (as with the iq bench's own fallback);
  393 s.
- `signoff sim signoff/harx.toml model --corner tt`: ring 3.03 to 7.51 GHz, pushing 11.3 / 8.0
  MHz/V, ctle_boost 7.83 dB, lock 31.8 us, trim 526 ppm, jtol 4.26 / 4.40 UI; ring_runs_klu
  12, ring_runs_sparse 1 (push_dd_hi: KLU's operating point failed through gmin and source
  stepping, a run that the model bench's former rule also sent to Sparse); 640 s. The command
  exits 1 on pushing_ripple, which the bench does not measure yet (signoff/pending).
- `signoff sim signoff/harx.toml lane --corner tt`: 0 / 504, word 0 / 60, eye 470 mV / 0.788 UI,
  wander 0.140 UIpp, 13.12 pJ/bit, hbt_stress 0.202 V, model_agreement 15.25 %, the lane deck
  under KLU (no fallback), lane_cpu_s_per_bit 2.469; its model phase again 12 / 1 (push_dd_hi);
  2,403 s.
- `signoff sim benches/blocks/cp.toml bias_loop --corner tt -j 1`: phase margin 67.0 deg at
  112 MHz (s600), vbn 0.9486 V, unit 99.84 uA, as in its header; 9 s.
- `signoff sim benches/blocks/cmos.toml decap_damped --corner tt -j 1`: mos300d vdd 8.47 mVpp,
  vcc 25.82, vcc_hf 2.76, unit 0.884 %, tail 2.65 mV, idd 3.327 mA; 948 s. The same command on
  the script as it was before the runner (commit 4156c17) gave every figure to the last digit
  (865 s). Both differ from the figures in decap.sh's header (2026-12-20: 8.7, 25.5, 2.4, 0.67,
  2.0, 3.15), which are older than the circuits run here.
- ring_powerup stops before its first ngspice run, in harx-meas hbt-list, on a fault older than
  the runner (docs/notes/ring-powerup-leaves-twice.md).
The fallback changed what ran in none of these: every run that went to Sparse would have gone
there before. ss and ff, the faults, decap's other cases and ring_powerup's ngspice runs were
not run through the runner.
