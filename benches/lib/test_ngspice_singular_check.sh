#!/usr/bin/env bash
# Tests of benches/lib/ngspice_singular_check.awk on known logs (no ngspice):
#
#   bash benches/lib/test_ngspice_singular_check.sh
#
# Each case is a log as ngspice -b writes it with stdout and stderr in one file (stderr's solver
# notes in the order they were printed, stdout's lines where its buffer was flushed).
# Pass (exit 0):
#   clean          no singular matrix
#   resolved       singular matrix, dynamic gmin stepping started and completed
#   stdout late    the same with stdout's parse-time "Note: No compatibility mode selected!"
#                  and its title lines landed between the two gmin notes, and the completion
#                  note in the middle of an OSDI debug line (the lane's operating-point run at ss
#                  with harx_ctle's attempt-2 degeneration, docs/notes/bench-log-check-stdout-order.md)
#   two resolved   two operating points, each resolved
# Fail (exit non-zero):
#   gmin failed    dynamic gmin stepping failed, true gmin stepping started
#   source step    dynamic and true gmin stepping failed, source stepping ran
#   no note        a singular matrix and nothing after it
#   transient      a singular matrix, then the transient's solution with no completion note
#   stdout only    a singular matrix followed by the parse-time note alone (the note does not
#                  close it)
#   second open    a resolved singular matrix, then a second one that is not resolved
set -uo pipefail
HERE=$(cd "$(dirname "$0")" && pwd)
CHECK=$HERE/ngspice_singular_check.awk
T=$(mktemp -d)
trap 'rm -rf "$T"' EXIT
fails=0
expect() {  # name expected(pass|fail) <log on stdin>
  local name=$1 want=$2 got
  cat > "$T/log"
  if awk -f "$CHECK" "$T/log"; then got=pass; else got=fail; fi
  if [ "$got" = "$want" ]; then echo "ok    $name ($got)"; else echo "WRONG $name: $got, expected $want"; fails=$((fails + 1)); fi
}

expect clean pass <<'L'
Note: No compatibility mode selected!
Circuit: * a deck
Initial Transient Solution
No. of Data Rows : 30
L
expect resolved pass <<'L'
Warning: singular matrix:  check node xring.xs2.sf

Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed

Note: No compatibility mode selected!
Circuit: * a deck
Initial Transient Solution
L
expect "stdout late" pass <<'L'
Warning: redefinition of .subckt sg13g2_inv_1, ignored
Warning: singular matrix:  check node xfront.xcdr.xring.xs2.sf

Note: Starting dynamic gmin stepping

Note: No compatibility mode selected!


Circuit: * harx lane, corner ss: driver, channel, package, every data-path block

Doing analysis at TEMP = 125.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver
OSDI(debug) n.xfront.xdmxb1.xc0.xrl2.nr1: WARNING: V(i2,c) voltage is greater than specified by vmax
OSDI(debug) n.xfront.xdmxb1.xc0.xrl1.nr1: WARNING: V(i1,c) volNote: Dynamic gmin stepping completed
tage is greater than specified by vmax
OSDI(debug) n.xfront.xdmxb1.xc0.xrl1.nr1: WARNING: V(i2,c) voltage is greater than specified by vmax

Initial Transient Solution
--------------------------
L
expect "two resolved" pass <<'L'
Warning: singular matrix:  check node f
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
Warning: singular matrix:  check node g
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
L
expect "gmin failed" fail <<'L'
Warning: singular matrix:  check node f

Note: Starting dynamic gmin stepping
Warning: singular matrix:  check node f

Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
L
expect "source step" fail <<'L'
Warning: singular matrix:  check node f
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: singular matrix:  check node f
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
L
expect "no note" fail <<'L'
Warning: singular matrix:  check node f
L
expect transient fail <<'L'
Warning: singular matrix:  check node f
Note: Starting dynamic gmin stepping
Initial Transient Solution
No. of Data Rows : 30
L
expect "stdout only" fail <<'L'
Warning: singular matrix:  check node f
Note: No compatibility mode selected!
L
expect "second open" fail <<'L'
Warning: singular matrix:  check node f
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
Warning: singular matrix:  check node g
Note: No compatibility mode selected!
Initial Transient Solution
L
[ "$fails" -eq 0 ] || { echo "test_ngspice_singular_check: $fails case(s) wrong" >&2; exit 1; }
echo "test_ngspice_singular_check: all cases as expected"
