#!/usr/bin/env bash
# lane_perturb.sh: the transistor lane at tt, ss and ff on three versions of the tree, each in
# a copy of it (build/perturb/tree_CASE), and one results table.
#   committed   the circuits and benches as they stand in the worktree
#   ctle_rsil   harx_ctle with its former degeneration, rsil alone (w=2u l=76.3u, 269 ohm at
#               tt), in place of the committed rsil + rppd + rsil
#               (tests/cases/lane_perturb/ctle_rsil.patch)
#   maxstep4p   the lane transient's largest step 4 ps in place of 5 ps
#               (tests/cases/lane_perturb/maxstep4p.patch on benches/lane/lane.sh)
# Each lane is `signoff sim signoff/harx.toml lane --corner C --out build/perturb/CASE_C`, run
# from its copy; up to JOBS lanes at once (default 3), a lane starting only while the slots
# left leave room for its model bench's four ngspice jobs (MAX_NGSPICE, default 6, counting
# every ngspice in this tree outside build/perturb, 4 for a lane until its lane deck starts and
# 1 after: counting processes alone let a lane start in the gap between a lane's model bench
# and its deck). The committed lanes start first. The table
# (docs/notes/lane-perturb-results.md) gives, for each corner and case, whether the lane's
# transient completed or stopped (its time and ngspice's message), the lane's figures and the
# rows that signoff's own table marks as not passed.
#
# Usage: tools/lane_perturb.sh [--jobs N] [--max-ngspice N] [--keep-trees] [--table-only]
#                              [CASE_CORNER ...]
#   --keep-trees: use the copies already made (a lane may still be running in one)
#   (make lane-perturb runs it with no argument: the nine lanes, then the table)
set -uo pipefail
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$ROOT"
JOBS=3
MAX_NGSPICE=6
TABLE_ONLY=""
KEEP_TREES=""
while [ $# -gt 0 ]; do
  case $1 in
    --jobs) JOBS=$2; shift 2;;
    --max-ngspice) MAX_NGSPICE=$2; shift 2;;
    --table-only) TABLE_ONLY=1; shift;;
    --keep-trees) KEEP_TREES=1; shift;;
    -*) echo "lane_perturb: unknown option $1" >&2; exit 2;;
    *) break;;
  esac
done
CASES="committed ctle_rsil maxstep4p"
CORNERS="tt ss ff"
P=$ROOT/build/perturb
mkdir -p "$P"
RUNS=${*:-}
if [ -z "$RUNS" ]; then
  for c in $CASES; do for k in $CORNERS; do RUNS="$RUNS ${c}_$k"; done; done
fi
for r in $RUNS; do
  case ${r%_*} in committed|ctle_rsil|maxstep4p) ;; *) echo "lane_perturb: unknown case in $r" >&2; exit 2;; esac
  case ${r##*_} in tt|ss|ff) ;; *) echo "lane_perturb: unknown corner in $r" >&2; exit 2;; esac
done

# ---- the measurement scripts' own tests first
python3 -B -m unittest discover -s "$ROOT/tools" -p 'test_hbt_thermal.py' > "$P/tests.log" 2>&1 ||
  { echo "lane_perturb: the tools' tests failed (see $P/tests.log)" >&2; exit 1; }

make_tree() {  # case -> build/perturb/tree_CASE: the worktree's files (tracked and changed),
  local c=$1 t=$P/tree_$1        # its built tools, and the case's patch
  rm -rf "$t"; mkdir -p "$t/build/cmake"
  git ls-files -z --cached --others --exclude-standard | grep -zv '^build/' |
    (cd "$ROOT" && xargs -0 cp --parents -t "$t") || return 1
  cp -r "$ROOT/build/cmake/bin" "$t/build/cmake/bin" || return 1
  echo "$(git rev-parse --short HEAD)$(git diff --quiet HEAD -- circuits benches tools tests signoff ||
    echo ' with uncommitted changes')" > "$t/.tree_commit"
  case $c in
    ctle_rsil) (cd "$t" && patch -p1 --forward --quiet < tests/cases/lane_perturb/ctle_rsil.patch) || return 1;;
    maxstep4p) (cd "$t" && patch -p1 --forward --quiet < tests/cases/lane_perturb/maxstep4p.patch) || return 1;;
  esac
}

run_one() {  # CASE_CORNER
  local r=$1 c=${1%_*} k=${1##*_} s
  s=$(date +%s)
  # the commit of the copy this lane runs in, and the pass's options
  echo "$(cat "$P/tree_$c/.tree_commit"), --jobs $JOBS --max-ngspice $MAX_NGSPICE" > "$P/$r.tree"
  (cd "$P/tree_$c" && signoff sim signoff/harx.toml lane --corner "$k" --out "$P/$r") \
    > "$P/$r.out" 2>&1
  echo "$r rc=$? wall_s=$(( $(date +%s) - s ))" >> "$P/done.txt"
}

if [ -z "$TABLE_ONLY" ]; then
  command -v signoff >/dev/null || { echo "lane_perturb: signoff is not installed" >&2; exit 1; }
  [ -x "$ROOT/build/cmake/bin/harx-meas" ] || { echo "lane_perturb: run make tools first" >&2; exit 1; }
  for c in $CASES; do
    [ -n "$KEEP_TREES" ] && [ -d "$P/tree_$c" ] && continue
    case " $RUNS " in *" ${c}_"*) make_tree "$c" ||
      { echo "lane_perturb: the copy for $c could not be made" >&2; exit 1; };; esac
  done
  [ -n "$KEEP_TREES" ] || : > "$P/done.txt"
  # committed first, then the rest: at most JOBS lanes at once, and a lane starts only while
  # the ngspice processes running under build/perturb leave room for its model bench's four
  # (at most MAX_NGSPICE in all)
  ORDERED=$(for r in $RUNS; do case $r in committed_*) echo "$r";; esac; done
            for r in $RUNS; do case $r in committed_*) ;; *) echo "$r";; esac; done)
  slots_used() {  # ngspice slots taken in this tree: every ngspice outside build/perturb, and
    local n=0 p d r  # each lane not yet ended: 4 until its lane deck has started, 1 after
    for p in $(pgrep -x ngspice 2>/dev/null); do
      case $(readlink "/proc/$p/cwd" 2>/dev/null) in "$P"/*) ;; "$ROOT"/*) n=$((n + 1));; esac
    done
    for d in "$P"/*_tt "$P"/*_ss "$P"/*_ff; do
      [ -d "$d" ] || continue
      r=$(basename "$d")
      grep -q "^$r rc=" "$P/done.txt" 2>/dev/null && continue
      if [ -n "$(find "$d" -name lane.log 2>/dev/null | head -1)" ]; then n=$((n + 1)); else n=$((n + 4)); fi
    done
    echo $n
  }
  pids=()
  for r in $ORDERED; do
    while :; do
      alive=0
      for p in "${pids[@]}"; do kill -0 "$p" 2>/dev/null && alive=$((alive + 1)); done
      [ "$alive" -lt "$JOBS" ] && [ $(( $(slots_used) + 4 )) -le "$MAX_NGSPICE" ] && break
      sleep 20
    done
    echo "lane_perturb: $(date -u +%H:%M:%S) starting $r (slots in use $(slots_used))"
    rm -rf "${P:?}/$r"
    run_one "$r" &
    pids+=($!)
    sleep 90                      # its model bench's runs start before the next count
  done
  wait
fi

# ---- the table
fig() {  # file name -> value of "name = value" (last)
  awk -v n="$2" '$1 == n && $2 == "=" {v = $3} END {if (v != "") print v}' "$1" 2>/dev/null
}
OUTMD=$ROOT/docs/notes/lane-perturb-results.md
{
  echo "# Lane: perturbed lanes at tt, ss and ff (results table)"
  echo
  echo "Generated by \`make lane-perturb\` (tools/lane_perturb.sh) on $(date -u +%Y-%m-%d) from the"
  echo "copies of the tree (the committed lanes' copy with no patch, the other two with theirs; the"
  echo "column 'tree' names the commit of the copy each lane ran in and the options of its pass:"
  echo "at most --jobs lanes and --max-ngspice ngspice runs at once):"
  echo "each lane is \`signoff sim signoff/harx.toml lane --corner C --out build/perturb/CASE_C\` in a copy"
  echo "of the tree. Cases: committed (the circuits and benches as committed), ctle_rsil (harx_ctle's"
  echo "former degeneration, rsil alone), maxstep4p (the lane transient's largest"
  echo "step 4 ps). A stop is ngspice's own message in the lane's log; 'rows not met' are the rows"
  echo "that signoff's table of that run does not mark as met (for ctle_rsil and maxstep4p a"
  echo "record, not a verdict on the committed lane). CPU s a bit is lane_cpu_s_per_bit (the Sparse"
  echo "operating-point run and the KLU lane deck, rusage, over the bits the deck carries). The"
  echo "energy row is specified at tt only (signoff/harx.limits.toml: corners = [\"tt\"]); signoff sim"
  echo "marks it at ss and ff too, and that mark is copied here as it stands."
  [ -z "$TABLE_ONLY" ] || echo "This copy was written by the target's table step alone (\`tools/lane_perturb.sh --table-only\`, $(date -u +%H:%M) UTC) from the lanes' folders as they stood; a lane still running says so in its row."
  echo
  echo "| corner | case | tree | lane transient | errors / bits | word errors / bits | eye mV / UI | wander UIpp | energy pJ/bit | Vce margin V | model eye err % | CPU s/bit | rows not met |"
  echo "|---|---|---|---|---|---|---|---|---|---|---|---|---|"
  for k in $CORNERS; do
    for c in $CASES; do
      r=${c}_$k; d=$P/$r
      if [ ! -d "$d" ]; then
        echo "| $k | $c | - | not started when this table was written | | | | | | | | | |"; continue
      fi
      lanelog=$(find "$d" -name lane.log 2>/dev/null | head -1)
      figs=$(grep -rl '^lane_cpu_s_per_bit = ' "$d" 2>/dev/null | grep -v '\.sp$' | head -1)
      [ -n "$figs" ] || figs=/dev/null
      status="no lane log"
      grep -q "^$r rc=" "$P/done.txt" 2>/dev/null || status="running: the model bench (no lane deck yet)"
      if [ -n "$lanelog" ]; then
        stop=$(grep -i -m1 'timestep too small' "$lanelog" | sed 's/|/\\|/g')
        if [ -n "$stop" ]; then
          status="stopped: $stop"
        elif grep -q '^Total analysis time' "$lanelog"; then
          status="completed"
        else
          status="did not end (no rusage in the log)"
          if ! grep -q "^$r rc=" "$P/done.txt" 2>/dev/null; then
            at=$(tail -c 2000 "$lanelog" | grep -o 'Reference value : *[0-9.e+-]*' | tail -1 | awk '{printf "%.1f", $NF * 1e9}')
            status="running: the lane deck at ${at:-?} ns"
          fi
        fi
      fi
      tbl=$(find "$d" -name table.md 2>/dev/null | head -1)
      missed=""
      if [ -n "$tbl" ]; then
        missed=$(awk -F'|' 'NR > 2 && $2 != "" { s = $9; gsub(/^ +| +$/, "", s); r = $2; gsub(/^ +| +$/, "", r)
                   if (tolower(s) !~ /^(pass|met)/) printf "%s%s (%s)", (n++ ? ", " : ""), r, s }' "$tbl")
      else
        missed="no signoff table"
      fi
      e=$(fig "$figs" errors); b=$(fig "$figs" bits); we=$(fig "$figs" word_errors); wb=$(fig "$figs" word_bits)
      eh=$(fig "$figs" eye_height_mv); ew=$(fig "$figs" eye_width_ui); wa=$(fig "$figs" clock_wander_uipp)
      en=$(fig "$figs" energy_pj_per_bit); vm=$(fig "$figs" vce_margin_v); me=$(fig "$figs" eye_width_error_pct)
      cpu=$(fig "$figs" lane_cpu_s_per_bit)
      tree=$(cat "$P/$r.tree" 2>/dev/null || cat "$P/tree_$c/.tree_commit" 2>/dev/null || echo unknown)
      echo "| $k | $c | $tree | $status | ${e:--} / ${b:--} | ${we:--} / ${wb:--} | ${eh:--} / ${ew:--} | ${wa:--} | ${en:--} | ${vm:--} | ${me:--} | ${cpu:--} | ${missed:-none} |"
    done
  done
} > "$OUTMD.tmp" && mv "$OUTMD.tmp" "$OUTMD"
echo "lane_perturb: table in $OUTMD"
cat "$OUTMD"
# a lane that stopped or did not end fails the target, and so does one whose figures could not
# be measured (a row "not measured": its bench failed after or instead of the transient)
! grep -qE '\| (stopped|no lane log|did not end|running|not started)|\(not measured\)' "$OUTMD"
