#!/usr/bin/env bash
# Makes the plots of docs/plots/ again from one signoff run (make plots RUN=build/signoff), each
# from that run's own run folders, and rewrites their lines of docs/plots/provenance.tsv (the
# other lines stay: ring_layout.png is make layout's, ctrl_layout.png make flow-plot's):
#   lane_eye.png, lane_vctl.png  tools/plot_lane.py on RUN/harx/spec/lane/tt (the tt lane)
#   training.png                 tools/plot_training.py on a trace of harx-model --trace on the
#                                model bench's tt block runs RUN/harx/spec/model/tt/blocks
#   jtol.png                     tools/plot_jtol.py on the model bench's block runs of each corner
#                                of JTOL_CORNERS (default tt: at ss and ff the 1 MHz runs did not end
#                                in 12 to 14 CPU minutes; empty: not made again, said so),
#                                JOBS harx-model runs at once (default 3)
#   channel_loss.png             tools/plot_channel_loss.py: its own ngspice run of the channel
#                                model's deck (the channel bench's run folder keeps no ac table)
#   pushing_ripple.png           tools/plot_pushing_ripple.py RUN (the ring's pushing at 10 MHz)
# Usage: tools/plots.sh RUN [LABEL]   (LABEL names the run in the plots and the table, for
# instance "the CI run of d7fdc51"; default: RUN and its tree's commit). Any step that fails stops
# the script with its message; a plot is never kept from an older run without saying so.
set -euo pipefail
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
die() { echo "plots: $*" >&2; exit 1; }
# the plot scripts need matplotlib and numpy: PLOT_PYTHON, else the first of python3 and
# /usr/bin/python3 that has both
PY=
for p in ${PLOT_PYTHON:-python3 /usr/bin/python3}; do
  if "$p" -c 'import matplotlib, numpy' 2>/dev/null; then PY=$p; break; fi
done
[ -n "$PY" ] || die "no Python with matplotlib and numpy (${PLOT_PYTHON:-python3, /usr/bin/python3}); set PLOT_PYTHON"
[ $# -ge 1 ] || die "usage: tools/plots.sh RUN [LABEL]"
RUN=$(cd "$1" 2>/dev/null && pwd) || die "$1 is not a folder"
H=$RUN/harx/spec
[ -d "$H/lane/tt" ] || die "$H/lane/tt is missing (the run's tt lane)"
[ -d "$H/model/tt/blocks" ] || die "$H/model/tt/blocks is missing (the model bench's tt block runs)"
MODEL=$ROOT/build/cmake/bin/harx-model
[ -x "$MODEL" ] || die "$MODEL is not built (make tools)"
tree=$(dirname "$(dirname "$RUN")")
commit=$(git -C "$tree" rev-parse --short HEAD 2>/dev/null) || commit="unknown commit"
LABEL=${2:-"the signoff run in $1 (commit $commit)"}
JTOL_CORNERS=${JTOL_CORNERS-tt}
JOBS=${JOBS:-3}
OUT=$ROOT/docs/plots
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
W=$work/out   # every plot is drawn here first and moved into docs/plots only when all are made
mkdir -p "$W"
declare -A made

"$PY" "$ROOT/tools/plot_lane.py" "$H/lane/tt" --out "$W" --corner tt --run "$LABEL" ||
  die "plot_lane.py failed"
made[lane_eye.png]="tools/plot_lane.py	the tt lane of $LABEL (schematic blocks, the ring extracted)"
made[lane_vctl.png]="tools/plot_lane.py	the tt lane of $LABEL (schematic blocks, the ring extracted)"

vdd=$(awk '/^\[\[corner\]\]/{c++} c==1 && $1=="vdd" {print $3; exit}' "$ROOT/signoff/harx.limits.toml")
[ -n "$vdd" ] || die "no vdd for tt in signoff/harx.limits.toml"
"$MODEL" --blocks "$H/model/tt/blocks" --vdd "$vdd" --trace "$work/trace.txt" > "$work/model.txt" \
  2> "$work/model_err.txt" || { cat "$work/model_err.txt" >&2; die "harx-model --trace failed"; }
"$PY" "$ROOT/tools/plot_training.py" "$work/trace.txt" "$H/model/tt/blocks" \
  --out "$W/training.png" || die "plot_training.py failed"
made[training.png]="tools/plot_training.py	harx-model --trace on the model bench's tt block runs of $LABEL (the model)"

# The jitter tolerance against frequency: one harx-model run a corner and SJ frequency (eight
# frequencies, 1 to 200 MHz; a run at 0.4 MHz on the tt block runs of the CI run of 80a83e7 had
# not ended after 80 CPU minutes, tools/plot_jtol.py). JTOL_CORNERS="" keeps the committed
# jtol.png and its line, and says so.
if [ -n "${JTOL_CORNERS// /}" ]; then
  args=()
  for c in $JTOL_CORNERS; do
    [ -d "$H/model/$c/blocks" ] || die "$H/model/$c/blocks is missing"
    args+=(--corner "$c" "$H/model/$c/blocks")
  done
  "$PY" "$ROOT/tools/plot_jtol.py" "${args[@]}" --run "$LABEL" --out "$W/jtol.png" --jobs "$JOBS" ||
    die "plot_jtol.py failed"
  made[jtol.png]="tools/plot_jtol.py	the model on the block runs of $LABEL at $JTOL_CORNERS"
else
  echo "plots: JTOL_CORNERS is empty: jtol.png is not made again (its line in provenance.tsv stays)"
fi

"$PY" "$ROOT/tools/plot_channel_loss.py" --out "$W/channel_loss.png" ||
  die "plot_channel_loss.py failed"
made[channel_loss.png]="tools/plot_channel_loss.py	its own ngspice run of tests/cases/channel/channel_pulse.sp (the channel model, ac) at commit $(git -C "$ROOT" rev-parse --short HEAD)"

"$PY" "$ROOT/tools/plot_pushing_ripple.py" "$RUN/harx/spec/model/tt" --out "$W/pushing_ripple.png" ||
  die "plot_pushing_ripple.py failed"
made[pushing_ripple.png]="tools/plot_pushing_ripple.py	the model bench at tt (the extracted ring's ripple runs) of $LABEL"

for f in "$W"/*.png; do mv "$f" "$OUT/"; done
# provenance.tsv: the comment lines and the lines of plots not made here, then this run's lines
P=$OUT/provenance.tsv
[ -f "$P" ] || die "$P is missing"
{
  grep '^#' "$P"
  grep -v '^#' "$P" | while IFS=$'\t' read -r name rest; do
    [ -n "${made[$name]+x}" ] || printf '%s\t%s\n' "$name" "$rest"
  done
  for name in "${!made[@]}"; do printf '%s\t%s\n' "$name" "${made[$name]}"; done
} > "$P.tmp"
{ grep '^#' "$P.tmp"; grep -v '^#' "$P.tmp" | sort; } > "$P"
rm -f "$P.tmp"
echo "plots: made ${!made[*]} from $LABEL; docs/plots/provenance.tsv rewritten"
