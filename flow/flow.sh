#!/usr/bin/env bash
# flow: harx_ctrl (rtl/, rtl/harx_ctrl.f, top harx_ctrl) through the stock ORFS flow in
# $FLOW_HOME on ihp-sg13g2 to a routed block, then one timing run a corner on the routed block.
# The command bench `flow` of signoff/harx.toml (no_corners: it times the kit's slow and fast
# Liberty corners itself); run from the repository's root.
#   1. make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk: synthesis (slang), floorplan, placement,
#      clock tree (repair after it by flow/post_cts.tcl), global and detailed routing, final
#      report; NUM_CORES = 2. WORK_HOME is $SIGNOFF_DIR/orfs (build/flow/orfs by hand), never
#      $FLOW_HOME or the source tree; XDG_RUNTIME_DIR under the run folder too.
#   2. flow/time_corner.tcl in openroad at slow and at fast: 6_final.odb and 6_final.spef, that
#      corner's Liberty alone, flow/harx_ctrl.sdc (clocks propagated, its 5 % derate).
#   3. The platform's KLayout DRC deck (sg13g2_minimal.lydrc) on 6_final.gds, as ORFS's `make drc`
#      runs it; without fill only the whole-die metal density rules are expected: its counts are
#      printed as drc_violations and drc_non_density_violations, and by rule (no row judges
#      them; they are recorded).
#   4. flow/flow_report.py prints the figures from those reports: route_violations,
#      setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns,
#      unconstrained_endpoints, cells, design_area_um2, flow_wall_s, flow_cpu_s.
# A missing tool or report, a failed step or an unparsed line fails the script (non-zero exit).
# Not run: ORFS's `make lvs`, which fails as installed on this machine (the tool notes, "The
# kits"); the platform's config.mk also leaves its KLAYOUT_LVS_FILE commented out.
set -euo pipefail
# At nice 19, with everything it starts: in a whole signoff run the flow (bound 75 minutes; 1,305 s
# of wall and 2,316 CPU s in the CI run of 80a83e7) starts about 20 minutes into the spec check,
# beside the lanes' own model runs (nice 19 as well), which stand on the lanes' critical path;
# at nice 0 it took about 1.8 of the 8 cores from them for its whole run. Nothing but the order
# of CPU sharing changes (docs/notes/ci-cost-idle-cores.md).
renice -n 19 -p $$ > /dev/null || { echo "flow: renice failed" >&2; exit 1; }
ROOT=$(pwd)
[ -f "$ROOT/rtl/harx_ctrl.f" ] && [ -f "$ROOT/flow/config.mk" ] \
  || { echo "flow: run from the repository's root" >&2; exit 1; }
: "${FLOW_HOME:?flow: FLOW_HOME is not set}"
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no ORFS Makefile in $FLOW_HOME" >&2; exit 1; }
for t in make openroad yosys klayout /usr/bin/time; do
  command -v "$t" >/dev/null 2>&1 || { echo "flow: $t not found" >&2; exit 1; }
done
PY=${PYTHON_EXE:-python3}
command -v "$PY" >/dev/null 2>&1 || { echo "flow: $PY not found" >&2; exit 1; }

RUN=${SIGNOFF_DIR:-$ROOT/build/flow}
WORK=$RUN/orfs
rm -rf "$WORK" "$RUN/timing" "$RUN/drc"
mkdir -p "$WORK" "$RUN/timing" "$RUN/drc" "$RUN/xdg"
chmod 700 "$RUN/xdg"
export XDG_RUNTIME_DIR=$RUN/xdg
export HARX_ROOT=$ROOT HARX_RUN=$WORK
MK=(make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk")
P=ihp-sg13g2/harx_ctrl/base

# ---- 1. the stock flow
echo "flow: the stock flow (log $RUN/flow.log)"
if ! /usr/bin/time -f "%e %U %S" -o "$RUN/flow_time.txt" "${MK[@]}" > "$RUN/flow.log" 2>&1; then
  tail -30 "$RUN/flow.log" >&2; echo "flow: the stock flow failed (see $RUN/flow.log)" >&2; exit 1
fi
RES=$WORK/results/$P
LOGS=$WORK/logs/$P
for f in "$RES/6_final.odb" "$RES/6_final.spef" "$RES/6_final.gds" "$LOGS/5_2_route.log"; do
  [ -s "$f" ] || { echo "flow: $f is missing" >&2; exit 1; }
done

# ---- 2. one timing run a corner
PLAT=$FLOW_HOME/platforms/ihp-sg13g2
declare -A LIB=([slow]=$PLAT/lib/sg13g2_stdcell_slow_1p08V_125C.lib
                [fast]=$PLAT/lib/sg13g2_stdcell_fast_1p32V_m40C.lib)
for c in slow fast; do
  echo "flow: timing at $c (report $RUN/timing/$c.rpt)"
  if ! HARX_LIB=${LIB[$c]} HARX_ODB=$RES/6_final.odb HARX_SPEF=$RES/6_final.spef \
       HARX_SDC=$ROOT/flow/harx_ctrl.sdc HARX_CORNER=$c \
       openroad -no_init -no_splash -threads 1 -exit "$ROOT/flow/time_corner.tcl" \
       > "$RUN/timing/$c.rpt" 2>&1; then
    tail -20 "$RUN/timing/$c.rpt" >&2; echo "flow: the timing run at $c failed" >&2; exit 1
  fi
done

# ---- 3. DRC with the platform's deck (recorded, not judged): the command of ORFS's `make drc`
#      (KLayout in batch mode on 6_final.gds), run here directly so that make does not weigh
#      the flow's targets again.
DECK=$PLAT/drc/sg13g2_minimal.lydrc
[ -f "$DECK" ] || { echo "flow: $DECK is missing" >&2; exit 1; }
DRC_DB=$RUN/drc/6_drc.lyrdb
echo "flow: DRC (log $RUN/drc/drc.log)"
if ! /usr/bin/time -f "%e %U %S" -o "$RUN/drc/drc_time.txt" klayout -b -zz \
     -rd in_gds="$RES/6_final.gds" -rd report_file="$DRC_DB" -r "$DECK" \
     > "$RUN/drc/drc.log" 2>&1; then
  tail -20 "$RUN/drc/drc.log" >&2; echo "flow: the DRC run failed" >&2; exit 1
fi
[ -s "$DRC_DB" ] || { echo "flow: $DRC_DB is missing" >&2; exit 1; }
echo "flow: DRC took $(cat "$RUN/drc/drc_time.txt") s (wall, user, system)"

# ---- 4. the figures
"$PY" -B "$ROOT/flow/flow_report.py" --route "$LOGS/5_2_route.log" \
  --slow "$RUN/timing/slow.rpt" --fast "$RUN/timing/fast.rpt" --time "$RUN/flow_time.txt" \
  --drc "$DRC_DB"
