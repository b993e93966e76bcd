#!/usr/bin/env bash
# Tests of benches/lib/ngspice_run.sh (ctest bench.ngspice_run):
#
#   bash benches/lib/test_ngspice_run.sh
#
# Part 1, the log checks (ngspice_log_check) on the logs of tests/cases/ngspice_run/ (its
# README.md says what each holds): a clean log passes under its solver and fails under the
# other; a singular matrix that dynamic gmin stepping resolved passes, and fails under
# --any-singular; dynamic gmin stepping from the start passes; true gmin stepping, a failed
# operating point, "timestep too small", an analysis that did not finish, an aborted .noise, a
# failed .meas, KLU's "cannot create a new element", a log without an analysis, a missing log
# and an empty one fail.
# Part 2, the runner (ngspice_run) with a stub ngspice first on PATH: a script that writes a
# given log (and, if asked, an output table) and exits with a given code, the log and code
# chosen by whether the deck it is given holds `.option klu`. Cases: a clean Sparse deck and a
# clean KLU deck run once; a KLU run that exits non-zero, and one that exits 0 with a log that
# fails its checks (true gmin stepping), each fall back to a Sparse copy that passes; a Sparse
# copy that fails after the fallback fails the runner; a deck without KLU that fails is not run
# again; an aborted run (exit code 134, its log cut short) fails, and falls back under KLU; a
# missing output fails, also where an older copy of it lay in the folder; KLU named
# with other options on one line, a missing deck, a missing compiled model and a call without
# --osdi/--no-osdi fail; the .spiceinit holds the one thread and the compiled models.
# Part 3, the real ngspice on kit-free RC decks: a KLU transient passes under KLU; a .noise
# under KLU (which ngspice-45 aborts with exit code 0) falls back to Sparse and passes there; a
# deck with an unknown subcircuit fails and is not run again.
set -uo pipefail
HERE=$(cd "$(dirname "$0")" && pwd)
ROOT=$(cd "$HERE/../.." && pwd)
CASES=$ROOT/tests/cases/ngspice_run
# shellcheck source=ngspice_run.sh
source "$HERE/ngspice_run.sh"
T=$(mktemp -d)
trap 'rm -rf "$T"' EXIT
REAL_PATH=$PATH
fails=0
ok()    { echo "ok    $1"; }
wrong() { echo "WRONG $1"; fails=$((fails + 1)); }

# ---- Part 1: the log checks
check() {  # name want(pass|fail) log [options...]
  local name=$1 want=$2 log=$3 got; shift 3
  if ngspice_log_check "$@" "$log" 2> "$T/check.err"; then got=pass; else got=fail; fi
  if [ "$got" = "$want" ]; then ok "log $name ($got)"; else wrong "log $name: $got, expected $want"; sed 's/^/      /' "$T/check.err"; fi
}
check "clean, Sparse"                  pass "$CASES/clean_sparse.log"  --solver sparse
check "clean, KLU"                     pass "$CASES/clean_klu.log"     --solver klu
check "clean Sparse read as KLU"       fail "$CASES/clean_sparse.log"  --solver klu
check "clean KLU read as Sparse"       fail "$CASES/clean_klu.log"     --solver sparse
check "dynamic gmin stepping"          pass "$CASES/gmin_dynamic.log"  --solver klu
check "dynamic gmin, --any-singular"   fail "$CASES/gmin_dynamic.log"  --solver klu --any-singular
check "clean, --any-singular"          pass "$CASES/clean_sparse.log"  --solver sparse --any-singular
check "gmin stepping from the start"   pass "$CASES/gmin_noopiter.log" --solver klu
check "true gmin stepping"             fail "$CASES/gmin_true.log"     --solver klu
check "operating point failed"         fail "$CASES/op_failed.log"     --solver klu
check "timestep too small"             fail "$CASES/timestep.log"      --solver sparse
check "analysis not finished"          fail "$CASES/unfinished.log"    --solver sparse
check "noise aborted"                  fail "$CASES/noise_aborted.log" --solver klu
check "measure failed"                 fail "$CASES/measure_failed.log" --solver sparse
check "KLU cannot create an element"   fail "$CASES/klu_element.log"   --solver klu
check "no analysis"                    fail "$CASES/no_analysis.log"   --solver sparse
check "missing log"                    fail "$T/no_such.log"           --solver sparse
: > "$T/empty.log"
check "empty log"                      fail "$T/empty.log"             --solver sparse
# the reason names the failure (not only the exit code)
ngspice_log_check --name tcase --solver klu "$CASES/gmin_true.log" 2> "$T/why.err"
grep -q 'tcase: a singular matrix .* that dynamic gmin stepping did not resolve' "$T/why.err" &&
  ok "log true gmin: the reason on stderr" || wrong "log true gmin: no reason on stderr ($(head -1 "$T/why.err"))"

# ---- Part 2: the runner with a stub ngspice
mkdir -p "$T/bin" "$T/osdi"
cat > "$T/bin/ngspice" <<'STUB'
#!/usr/bin/env bash
# stub ngspice: ngspice -b DECK. Logs its call, writes STUB_<KIND>_LOG (KIND klu where the deck
# holds .option klu, else sparse) to stdout, STUB_<KIND>_OUT's table if set, exits STUB_<KIND>_RC.
[ "$1" = -b ] || { echo "stub: not -b" >&2; exit 3; }
deck=$2
echo "$deck" >> "$STUB_CALLS"
if grep -qiE '^\.options? +klu *$' "$deck"; then k=KLU; else k=SPARSE; fi
log=STUB_${k}_LOG rc=STUB_${k}_RC out=STUB_${k}_OUT
[ -z "${!log:-}" ] || cat "${!log}"
[ -z "${!out:-}" ] || echo "time v(out)" > "${!out}"
exit "${!rc:-0}"
STUB
chmod +x "$T/bin/ngspice"
for m in psp103 psp103_nqs r3_cmc mosvar; do echo "stub model" > "$T/osdi/$m.osdi"; done
export STUB_CALLS=$T/calls
run_case() {  # name want(pass|fail) deck-text [ngspice_run options...]; sets the folder $D
  local name=$1 want=$2 text=$3 got; shift 3
  D=$T/run_$(echo "$name" | tr -c 'a-z0-9\n' '_')
  rm -rf "$D"; mkdir -p "$D"
  printf '%b' "$text" > "$D/deck.sp"
  : > "$STUB_CALLS"
  if PATH=$T/bin:$REAL_PATH ngspice_run --name tcase "$@" "$D" deck.sp 2> "$D/stderr"; then got=pass; else got=fail; fi
  if [ "$got" = "$want" ]; then ok "run $name ($got)"; else wrong "run $name: $got, expected $want"; sed 's/^/      /' "$D/stderr"; fi
}
expect() {  # name condition...: one more check on the last case
  local name=$1; shift
  if "$@"; then ok "  $name"; else wrong "  $name"; fi
}
calls() { wc -l < "$STUB_CALLS" | tr -d ' '; }
solver() { cat "$D/deck_solver.txt" 2>/dev/null; }
KLU_DECK='* a deck\nR1 a 0 1k\n.option klu\n.option rshunt=1e12\n.control\ntran 1p 1n\nquit\n.endc\n.end\n'
SP_DECK='* a deck\nR1 a 0 1k\n.control\ntran 1p 1n\nquit\n.endc\n.end\n'
unset STUB_KLU_LOG STUB_KLU_RC STUB_KLU_OUT STUB_SPARSE_LOG STUB_SPARSE_RC STUB_SPARSE_OUT

export STUB_SPARSE_LOG=$CASES/clean_sparse.log STUB_SPARSE_RC=0
run_case "clean Sparse deck" pass "$SP_DECK" --osdi "$T/osdi"
expect "one run" [ "$(calls)" = 1 ]
expect "solver sparse" [ "$(solver)" = sparse ]
expect "no Sparse copy" [ ! -e "$D/deck_sparse.sp" ]
expect "the log is the run's" cmp -s "$D/deck.log" "$CASES/clean_sparse.log"
expect ".spiceinit: one thread" grep -qx 'set num_threads=1' "$D/.spiceinit"
expect ".spiceinit: the four models" [ "$(grep -c "^osdi $T/osdi/" "$D/.spiceinit")" = 4 ]
expect ".spiceinit: ng_nomodcheck, norefvalue, numdgt=10" \
  bash -c "grep -qx 'set ng_nomodcheck' '$D/.spiceinit' && grep -qx 'set norefvalue' '$D/.spiceinit' && grep -qx 'set numdgt=10' '$D/.spiceinit'"
expect "ngspice.pid written" test -s "$D/ngspice.pid"

export STUB_KLU_LOG=$CASES/clean_klu.log STUB_KLU_RC=0
run_case "clean KLU deck" pass "$KLU_DECK" --osdi "$T/osdi"
expect "one run" [ "$(calls)" = 1 ]
expect "solver klu" [ "$(solver)" = klu ]
expect "no KLU log kept aside" [ ! -e "$D/deck_klu.log" ]

export STUB_KLU_LOG=$CASES/clean_klu.log STUB_KLU_RC=1
run_case "KLU run fails: fallback" pass "$KLU_DECK" --osdi "$T/osdi"
expect "two runs, KLU then the Sparse copy" [ "$(tr '\n' ' ' < "$STUB_CALLS")" = "deck.sp deck_sparse.sp " ]
expect "solver: sparse after klu, exit code named" grep -q '^sparse after klu: .*exited with 1' "$D/deck_solver.txt"
expect "the Sparse copy lacks only .option klu" \
  bash -c "diff '$D/deck.sp' '$D/deck_sparse.sp' | grep -c '^[<>]' | grep -qx 1 && ! grep -qi klu '$D/deck_sparse.sp'"
expect "the KLU log kept" cmp -s "$D/deck_klu.log" "$CASES/clean_klu.log"
expect "the KLU check's reasons kept" grep -q 'exited with 1' "$D/deck_klu_check.txt"
expect "the log is the Sparse run's" cmp -s "$D/deck.log" "$CASES/clean_sparse.log"
expect "the fallback said on stderr" grep -q 'KLU run .* was refused' "$D/stderr"

export STUB_KLU_LOG=$CASES/gmin_true.log STUB_KLU_RC=0
run_case "KLU log fails its checks: fallback" pass "$KLU_DECK" --osdi "$T/osdi"
expect "two runs" [ "$(calls)" = 2 ]
expect "solver: sparse after klu, the singular matrix named" grep -q '^sparse after klu: a singular matrix' "$D/deck_solver.txt"

export STUB_KLU_LOG=$CASES/gmin_dynamic.log STUB_KLU_RC=0
run_case "KLU, dynamic gmin resolved: no fallback" pass "$KLU_DECK" --osdi "$T/osdi"
expect "one run" [ "$(calls)" = 1 ]
run_case "KLU, dynamic gmin under --any-singular: fallback" pass "$KLU_DECK" --osdi "$T/osdi" --any-singular
expect "two runs" [ "$(calls)" = 2 ]

export STUB_KLU_LOG=$CASES/op_failed.log STUB_KLU_RC=0 STUB_SPARSE_LOG=$CASES/timestep.log STUB_SPARSE_RC=0
run_case "Sparse copy fails after the fallback" fail "$KLU_DECK" --osdi "$T/osdi"
expect "two runs" [ "$(calls)" = 2 ]
expect "stderr: neither passed" grep -q 'neither KLU nor Sparse passed' "$D/stderr"
expect "stderr: the Sparse run's reason" grep -qi 'timestep too small' "$D/stderr"
expect "no solver record" [ ! -e "$D/deck_solver.txt" ]
export STUB_SPARSE_LOG=$CASES/clean_sparse.log STUB_SPARSE_RC=2
run_case "Sparse copy exits non-zero after the fallback" fail "$KLU_DECK" --osdi "$T/osdi"
expect "stderr: exit code named" grep -q 'exited with 2' "$D/stderr"

export STUB_SPARSE_LOG=$CASES/timestep.log STUB_SPARSE_RC=0
run_case "deck without KLU fails: not retried" fail "$SP_DECK" --osdi "$T/osdi"
expect "one run" [ "$(calls)" = 1 ]
expect "no Sparse copy" [ ! -e "$D/deck_sparse.sp" ]
export STUB_SPARSE_LOG=$CASES/clean_sparse.log STUB_SPARSE_RC=1
run_case "deck without KLU exits 1: not retried" fail "$SP_DECK" --osdi "$T/osdi"
expect "one run" [ "$(calls)" = 1 ]
export STUB_SPARSE_LOG=$CASES/unfinished.log STUB_SPARSE_RC=0
run_case "deck without KLU, analysis not finished" fail "$SP_DECK" --osdi "$T/osdi"
export STUB_SPARSE_LOG=$CASES/measure_failed.log STUB_SPARSE_RC=0
run_case "deck without KLU, failed measure" fail "$SP_DECK" --osdi "$T/osdi"
export STUB_SPARSE_LOG=$CASES/unfinished.log STUB_SPARSE_RC=134
run_case "deck without KLU, aborted (SIGABRT, the log cut short)" fail "$SP_DECK" --osdi "$T/osdi"
expect "stderr: exit code 134 named" grep -q 'exited with 134' "$D/stderr"
export STUB_KLU_LOG=$CASES/unfinished.log STUB_KLU_RC=134 STUB_SPARSE_LOG=$CASES/clean_sparse.log STUB_SPARSE_RC=0
run_case "KLU run aborted (SIGABRT): fallback" pass "$KLU_DECK" --osdi "$T/osdi"
expect "two runs" [ "$(calls)" = 2 ]
unset STUB_SPARSE_LOG
export STUB_SPARSE_RC=0
run_case "missing log (ngspice wrote nothing, exit 0)" fail "$SP_DECK" --osdi "$T/osdi"
expect "stderr: the log named missing" grep -q 'deck.log is missing or empty' "$D/stderr"

# outputs: the deck's table must be written by this run
export STUB_SPARSE_LOG=$CASES/clean_sparse.log STUB_SPARSE_RC=0 STUB_SPARSE_OUT=out.txt
run_case "output written" pass "$SP_DECK" --osdi "$T/osdi" --output out.txt
unset STUB_SPARSE_OUT
run_case "output missing" fail "$SP_DECK" --osdi "$T/osdi" --output out.txt
D2=$T/run_stale; rm -rf "$D2"; mkdir -p "$D2"; printf '%b' "$SP_DECK" > "$D2/deck.sp"; echo "old table" > "$D2/out.txt"
if PATH=$T/bin:$REAL_PATH ngspice_run --name tcase --osdi "$T/osdi" --output out.txt "$D2" deck.sp 2> /dev/null; then
  wrong "run output left by an older run: passed"
else ok "run output left by an older run (fail)"; fi
expect "the older copy removed" [ ! -e "$D2/out.txt" ]
export STUB_KLU_LOG=$CASES/clean_klu.log STUB_KLU_RC=0 STUB_SPARSE_OUT=out.txt
run_case "KLU writes no output: fallback, Sparse writes it" pass "$KLU_DECK" --osdi "$T/osdi" --output out.txt
expect "two runs" [ "$(calls)" = 2 ]
export STUB_KLU_LOG=$CASES/op_failed.log STUB_KLU_RC=0
run_case "KLU op failed, no output: fallback" pass "$KLU_DECK" --osdi "$T/osdi" --output out.txt
expect "the record's reason is the log's error, not the missing table" \
  grep -q '^sparse after klu: ngspice reported an error' "$D/deck_solver.txt"
unset STUB_SPARSE_OUT

# wrong calls and missing inputs
run_case "KLU with other options on its line" fail '* a deck\n.option klu rshunt=1e12\n.end\n' --osdi "$T/osdi"
expect "not run" [ "$(calls)" = 0 ]
run_case "no --osdi or --no-osdi" fail "$SP_DECK"
expect "not run" [ "$(calls)" = 0 ]
mkdir -p "$T/osdi_short"; echo m > "$T/osdi_short/psp103.osdi"
run_case "a compiled model missing" fail "$SP_DECK" --osdi "$T/osdi_short"
expect "stderr names it" grep -q 'psp103_nqs.osdi is missing' "$D/stderr"
D=$T/run_nodeck; rm -rf "$D"; mkdir -p "$D"
if PATH=$T/bin:$REAL_PATH ngspice_run --name tcase --no-osdi "$D" deck.sp 2> "$D/stderr"; then
  wrong "run missing deck: passed"; else ok "run missing deck (fail)"; fi
if PATH=$T/bin:$REAL_PATH ngspice_run --name tcase --no-osdi "$T/no_such_folder" deck.sp 2> /dev/null; then
  wrong "run missing folder: passed"; else ok "run missing folder (fail)"; fi

# ---- Part 3: the real ngspice, kit-free decks
unset STUB_KLU_LOG STUB_KLU_RC STUB_SPARSE_LOG STUB_SPARSE_RC
if ! command -v ngspice > /dev/null; then
  wrong "real ngspice: not installed"
else
  D=$T/real_tran; mkdir -p "$D"
  cat > "$D/rc.sp" <<'EOF'
* RC under KLU: 1 kohm, 1 pF, a 1 V step at 0
V1 in 0 PWL(0 0 1p 1)
R1 in out 1k
C1 out 0 1p
.option klu
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
tran 1p 5n
wrdata rc.txt v(out)
let vt = -1
meas tran vt find v(out) at=1n
echo "v_at_tau = $&vt"
quit
.endc
.end
EOF
  if ngspice_run --name real --no-osdi --output rc.txt "$D" rc.sp 2> "$D/stderr"; then
    ok "real KLU transient (pass)"
    expect "solver klu" [ "$(cat "$D/rc_solver.txt")" = klu ]
    # a known answer: v(out) at t = RC is 1 - 1/e = 0.632 V (within 1 %; a factor of 2 in R or
    # C gives 0.39 or 0.86)
    v=$(awk '$1 == "v_at_tau" {print $3}' "$D/rc.log")
    expect "v(out) at RC = 0.632 V (got ${v:-none})" awk -v v="${v:-0}" 'BEGIN{exit !(v > 0.626 && v < 0.638)}'
  else
    wrong "real KLU transient: failed"; sed 's/^/      /' "$D/stderr"
  fi
  D=$T/real_noise; mkdir -p "$D"
  cat > "$D/nz.sp" <<'EOF'
* RC noise under KLU (ngspice-45 aborts .noise under KLU and exits 0)
V1 in 0 DC 0 AC 1
R1 in out 1k
C1 out 0 1p
.option klu
.control
noise v(out) V1 dec 10 1k 1e9 1
print all > nz.txt
quit
.endc
.end
EOF
  if ngspice_run --name real --no-osdi --output nz.txt "$D" nz.sp 2> "$D/stderr"; then
    ok "real .noise under KLU: the Sparse copy passes (pass)"
    expect "solver: sparse after klu" grep -q '^sparse after klu:' "$D/nz_solver.txt"
    expect "the KLU log shows the abort" grep -q 'noise simulation(s) aborted' "$D/nz_klu.log"
    expect "the log shows Sparse" grep -q 'Using SPARSE' "$D/nz.log"
    # a known answer: the integrated output noise of an RC is kT/C, 64.3 uV rms at 1 pF, 300 K
    # (27 C); from 1 kHz to 1 GHz about 97 % of it (the pole is at 159 MHz)
    n=$(awk '$1 == "onoise_total" {print $3}' "$D/nz.txt")
    expect "onoise_total about 61 uV rms (got ${n:-none})" awk -v n="${n:-0}" 'BEGIN{exit !(n > 58e-6 && n < 64.5e-6)}'
  else
    wrong "real .noise under KLU: failed"; sed 's/^/      /' "$D/stderr"
  fi
  D=$T/real_bad; mkdir -p "$D"
  printf '* unknown subcircuit\nR1 a 0 1k\nX1 a b nosuch\n.control\nop\nquit\n.endc\n.end\n' > "$D/bad.sp"
  if ngspice_run --name real --no-osdi "$D" bad.sp 2> "$D/stderr"; then
    wrong "real deck with an error: passed"
  else
    ok "real deck with an error (fail)"
    expect "not run again" [ ! -e "$D/bad_sparse.sp" ]
  fi
fi

[ "$fails" -eq 0 ] || { echo "test_ngspice_run: $fails case(s) wrong" >&2; exit 1; }
echo "test_ngspice_run: all cases as expected"
