#!/usr/bin/env bash
# Tests of benches/model/blockstore.sh (the model bench's store of block runs) on a small tree
# of its own in a temporary folder: where the store lives, what moves the key and what does not,
# a save replayed line for line, a partial or a broken entry never replayed, a missing input failing.
set -uo pipefail
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
. "$ROOT/benches/model/blockstore.sh"
T=$(mktemp -d)
trap 'rm -rf "$T"' EXIT
fails=0
check() {  # name condition...
  local n=$1; shift
  if "$@"; then echo "ok   $n"; else echo "FAIL $n"; fails=$((fails + 1)); fi
}
# a tree with the folders the key reads, a header, a netlist and a tool
mkdir -p "$T/r/benches/model" "$T/r/benches/lib" "$T/r/circuits/top" "$T/r/channel"
echo "echo model" > "$T/r/benches/model/model.sh"
echo "* package" > "$T/r/benches/lib/pkg.sp"
echo ".subckt a x" > "$T/r/circuits/a.sp"
echo ".subckt top y" > "$T/r/circuits/top/top.sp"
echo "* channel" > "$T/r/channel/ch.sp"
printf '* tt\n.temp 27\n.param vdd=1.2\n' > "$T/h.spice"
printf '* The cells of bench model\n.subckt a x\n.ends\n' > "$T/n.spice"
printf 'tool 1\n' > "$T/tool"
export SIGNOFF_CORNER=tt SIGNOFF_VDD=1.2 SIGNOFF_DIR=/one SIGNOFF_HEADER=/h1 SIGNOFF_NETLIST=/n1
key() { blockstore_inputs "$T/r" "$T/h.spice" "$T/n.spice" "$T/tool" > "$T/list" && blockstore_key "$T/list"; }
k0=$(key)
check "the key is 20 hex digits" test "${#k0}" = 20
check "the same inputs give the same key" test "$(key)" = "$k0"
SIGNOFF_DIR=/two SIGNOFF_HEADER=/h2 SIGNOFF_NETLIST=/n2
check "the run's paths do not move the key" test "$(key)" = "$k0"
printf '* The cells of bench lane\n.subckt a x\n.ends\n' > "$T/n.spice"
check "the cells' comment line does not move the key" test "$(key)" = "$k0"
printf '* ss\n.temp 27\n.param vdd=1.2\n' > "$T/h.spice"
check "the header's comment line does not move the key" test "$(key)" = "$k0"
SIGNOFF_VDD=1.14
check "a SIGNOFF setting moves the key" test "$(key)" != "$k0"
SIGNOFF_VDD=1.2
printf '* ss\n.temp 125\n.param vdd=1.2\n' > "$T/h.spice"
check "the header's temperature moves the key" test "$(key)" != "$k0"
printf '* tt\n.temp 27\n.param vdd=1.2\n' > "$T/h.spice"
echo ".subckt a x w=2u" > "$T/r/circuits/a.sp"
check "a circuit's line moves the key" test "$(key)" != "$k0"
echo ".subckt a x" > "$T/r/circuits/a.sp"
echo "echo model 2" > "$T/r/benches/model/model.sh"
check "the script moves the key" test "$(key)" != "$k0"
echo "echo model" > "$T/r/benches/model/model.sh"
printf 'tool 2\n' > "$T/tool"
check "a tool's content moves the key" test "$(key)" != "$k0"
printf 'tool 1\n' > "$T/tool"
mkdir -p "$T/copy"; cp "$T/tool" "$T/copy/tool"
k1=$(blockstore_inputs "$T/r" "$T/h.spice" "$T/n.spice" "$T/copy/tool" > "$T/list" && blockstore_key "$T/list")
check "a copy of a tool elsewhere keeps the key" test "$k1" = "$k0"
check "a missing tool fails" bash -c '! ( . "$0"; blockstore_inputs "$1" "$2" "$3" /no/such/tool > /dev/null 2>&1 )' \
  "$ROOT/benches/model/blockstore.sh" "$T/r" "$T/h.spice" "$T/n.spice"
check "a missing header fails" bash -c '! ( . "$0"; blockstore_inputs "$1" /no/header "$2" > /dev/null 2>&1 )' \
  "$ROOT/benches/model/blockstore.sh" "$T/r" "$T/n.spice"
check "an empty list gives no key" bash -c '! ( . "$0"; : > "$1"; blockstore_key "$1" > /dev/null 2>&1 )' \
  "$ROOT/benches/model/blockstore.sh" "$T/empty"

# where the store lives: in signoff's folder for the run, never outside it
check "a bench's run folder gets its run's store" \
  test "$(blockstore_dir /b/build/signoff/harx/spec/model/tt)" = /b/build/signoff/harx/blockruns
check "the lane at another corner gets the same store" \
  test "$(blockstore_dir /b/build/signoff/harx/spec/lane/ff/)" = /b/build/signoff/harx/blockruns
check "a fault's run gets a store of its own" \
  test "$(blockstore_dir /b/build/signoff/harx/faults/f1/run/spec/model/ss)" = /b/build/signoff/harx/faults/f1/run/blockruns
check "a folder not laid out by signoff shares nothing" \
  test "$(blockstore_dir /tmp/x/model/tt)" = /tmp/x/model/tt/blockruns
check "no run folder fails" bash -c '! ( . "$0"; blockstore_dir "" > /dev/null 2>&1 )' "$ROOT/benches/model/blockstore.sh"

# save and replay
S=$T/store
mkdir -p "$T/w1/blocks" "$T/w2"
printf 'band vfine f_hz swing_v\n0 0.7 3.3e9 0.3\n' > "$T/w1/blocks/tuning.txt"
printf 'lock_us = 34.0\n' > "$T/w1/model_out.txt"
printf 'tune_band = 4\nlock_us = 34.0\nblock_runs_reused = 0\n' > "$T/w1/figs.txt"
blockstore_lock "$S" "$k0"; check "the lock is taken" test -e "$S/$k0.lock"
blockstore_replay "$S" "$k0" "$T/w2" > "$T/out0"; rc=$?
check "an empty store replays nothing (1)" test "$rc" = 1
check "an empty store prints nothing" test ! -s "$T/out0"
blockstore_save "$S" "$k0" "$T/w1" "$T/w1/figs.txt"; check "the save succeeds" test $? = 0
blockstore_replay "$S" "$k0" "$T/w2" > "$T/out1"; rc=$?
check "a saved entry replays (0)" test "$rc" = 0
check "the replay prints the saved figures first, in order" \
  test "$(head -2 "$T/out1")" = "$(printf 'tune_band = 4\nlock_us = 34.0')"
check "the replay says it reused" test "$(tail -1 "$T/out1")" = "block_runs_reused = 1"
check "the replay names the maker" grep -q "the run in $T/w1\$" "$T/out1"
check "the maker's own reuse line is not saved" test "$(grep -c '^block_runs_reused = 0' "$T/out1")" = 0
check "the blocks are copied as saved" cmp -s "$T/w1/blocks/tuning.txt" "$T/w2/blocks/tuning.txt"
check "the model output is copied" cmp -s "$T/w1/model_out.txt" "$T/w2/model_out.txt"
rm "$S/$k0/complete"
blockstore_replay "$S" "$k0" "$T/w2" > "$T/out2"; rc=$?
check "an entry without its mark is not replayed (1)" test "$rc" = 1
check "and is removed" test ! -e "$S/$k0"
blockstore_save "$S" "$k0" "$T/w1" "$T/w1/figs.txt"; : > "$S/$k0/stdout.txt"
blockstore_replay "$S" "$k0" "$T/w2" > "$T/out3" 2> /dev/null; rc=$?
check "a complete entry with empty figures fails (2)" test "$rc" = 2
rm -rf "$T/w1/blocks"
blockstore_save "$S" other "$T/w1" "$T/w1/figs.txt" 2> /dev/null; rc=$?
check "a run without blocks saves nothing" test "$rc" != 0 -a ! -e "$S/other"
echo "failures = $fails"
[ "$fails" -eq 0 ]
