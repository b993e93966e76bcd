#!/usr/bin/env bash
# model.binary.lane_figures: harx-model --figures lane prints the same hand-over and eye as the
# whole run on the same blocks and settings, and no other row, with or without pushing.txt (which
# the whole run needs); a missing figure fails.
# Usage: lane_figures.sh HARX_MODEL BLOCKS_DIR
set -euo pipefail
[ $# -eq 2 ] || { echo "usage: lane_figures.sh HARX_MODEL BLOCKS_DIR" >&2; exit 2; }
bin=$1 blocks=$2
t=$(mktemp -d); trap 'rm -rf "$t"' EXIT
common=(--blocks "$blocks" --vdd 1.2 --jtol-bits 5000 --jtol-settle-bits 5000 --jtol-steps 3
        --jtol-run-phases 2 --jtol-run-extra 4)
"$bin" "${common[@]}" > "$t/all.txt"
"$bin" "${common[@]}" --figures lane > "$t/lane.txt"
for k in handover_band handover_vctl_v model_eye_width_ui model_eye_height_mv; do
  a=$(awk -v k=$k '$1 == k && $2 == "=" {print $3}' "$t/all.txt")
  b=$(awk -v k=$k '$1 == k && $2 == "=" {print $3}' "$t/lane.txt")
  [ -n "$a" ] && [ -n "$b" ] || { echo "lane_figures: $k missing (whole '$a', lane '$b')" >&2; exit 1; }
  [ "$a" = "$b" ] || { echo "lane_figures: $k differs: whole $a, lane $b" >&2; exit 1; }
  echo "$k = $b (both)"
done
for k in lock_us trim_error_ppm jtol_uipp model_clock_wander_uipp; do
  ! grep -q "^$k = " "$t/lane.txt" || { echo "lane_figures: --figures lane printed $k" >&2; exit 1; }
done
# without pushing.txt (the lane's model phase runs no pushing runs): the lane's figures stand and
# are the same; the whole run, which prints the pushing rows, fails
mkdir "$t/nopush"
for f in "$blocks"/*; do [ "$(basename "$f")" = pushing.txt ] || cp "$f" "$t/nopush/"; done
[ ! -e "$t/nopush/pushing.txt" ] || { echo "lane_figures: pushing.txt was copied" >&2; exit 1; }
np=(--blocks "$t/nopush" "${common[@]:2}")
"$bin" "${np[@]}" --figures lane > "$t/lane_np.txt" ||
  { echo "lane_figures: --figures lane failed without pushing.txt" >&2; exit 1; }
for k in handover_band handover_vctl_v model_eye_width_ui model_eye_height_mv; do
  a=$(awk -v k=$k '$1 == k && $2 == "=" {print $3}' "$t/lane.txt")
  b=$(awk -v k=$k '$1 == k && $2 == "=" {print $3}' "$t/lane_np.txt")
  [ -n "$b" ] && [ "$a" = "$b" ] || { echo "lane_figures: $k without pushing.txt '$b', with it '$a'" >&2; exit 1; }
done
if "$bin" "${np[@]}" > "$t/all_np.txt" 2> "$t/all_np.err"; then
  echo "lane_figures: the whole run ran without pushing.txt" >&2; exit 1
fi
grep -q "pushing.txt" "$t/all_np.err" || { echo "lane_figures: the whole run failed, but not on pushing.txt:" >&2; cat "$t/all_np.err" >&2; exit 1; }
echo "lane_figures: the lane's figures equal the whole run's"
