# blockstore.sh: the model bench's store of block runs, sourced by benches/model/model.sh.
#
# The benches `model` and `lane` run benches/model/model.sh at the same corner on the same
# inputs, side by side, in one signoff run. One set of block runs and one link-model run serve
# both: they are kept under STORE/KEY (STORE inside that signoff run's own folder), KEY a hash
# of everything they read. The first run to take KEY's lock makes
# them in its own folder and saves them; a run that finds KEY complete copies them into its
# folder and prints the same lines. A run that fails saves nothing, so the next makes its own.
#
#   blockstore_dir RUN_DIR                         STORE for the run folder signoff gives
#       (SIGNOFF_DIR): signoff lays a run's benches out as NAME/spec/BENCH/CORNER under one
#       folder of its own, which it empties when a run starts, so STORE is NAME/blockruns there
#       and lives exactly as long as that signoff run (its benches share it, a later run never
#       sees it; a fault's run has a NAME folder of its own). A run folder not so laid out gets
#       RUN_DIR/blockruns: nothing shared.
#   blockstore_inputs ROOT HEADER NETLIST TOOL...   the list the key is made of, one input a line:
#       every SIGNOFF_* setting but the three paths (SIGNOFF_DIR, _HEADER, _NETLIST); the header
#       and the cells' netlist by content without their comment lines (signoff names the bench
#       there); every file under benches/model, benches/lib, circuits and channel of ROOT by
#       content; each TOOL by its name and content (not its path, so that copies of the tree
#       share a store); ngspice's version. Fails when an input cannot be read.
#   blockstore_key LIST                            KEY: the first 20 hex digits of LIST's sha256
#   blockstore_lock STORE KEY                      holds STORE/KEY.lock on descriptor 9 (flock)
#   blockstore_replay STORE KEY DIR                with STORE/KEY complete: copies its blocks/ and
#       model_out.txt into DIR, prints its lines, a comment naming the run that made them and
#       `block_runs_reused = 1`, returns 0; with no complete entry, removes any partial one and
#       returns 1; a complete entry that lacks a part returns 2.
#   blockstore_save STORE KEY DIR FIGURES          saves DIR/blocks, DIR/model_out.txt and the
#       lines of FIGURES (but `block_runs_reused`) as STORE/KEY, complete, in one rename.
# Its tests: tests/benches/test_blockstore.sh (CTest bench.blockstore).

blockstore_dir() {  # RUN_DIR
  local d=${1%/}
  [ -n "$d" ] || { echo "blockstore: no run folder" >&2; return 1; }
  if [ "$(basename "$(dirname "$(dirname "$d")")")" = spec ]; then
    echo "$(dirname "$(dirname "$(dirname "$d")")")/blockruns"
  else
    echo "$d/blockruns"
  fi
}

blockstore_inputs() {  # ROOT HEADER NETLIST TOOL...
  local root=$1 header=$2 netlist=$3 f
  shift 3
  [ -s "$header" ] && [ -s "$netlist" ] || { echo "blockstore: no header or netlist" >&2; return 1; }
  echo "benches/model/model.sh block runs and model, store form 1"
  env | grep '^SIGNOFF_' | grep -v -e '^SIGNOFF_DIR=' -e '^SIGNOFF_HEADER=' -e '^SIGNOFF_NETLIST=' |
    LC_ALL=C sort
  echo "header $(grep -v '^\*' "$header" | sha256sum)"
  echo "cells $(grep -v '^\*' "$netlist" | sha256sum)"
  (cd "$root" && find benches/model benches/lib circuits channel -type f -not -path '*/__pycache__/*' |
     LC_ALL=C sort | xargs -d '\n' sha256sum) || { echo "blockstore: the tree's files could not be read" >&2; return 1; }
  for f in "$@"; do
    [ -r "$f" ] || { echo "blockstore: $f cannot be read" >&2; return 1; }
    echo "$(basename "$f") $(sha256sum < "$f")"
  done
  ngspice --version 2>&1 | grep -i ngspice | head -2
}

blockstore_key() {  # LIST
  local k
  [ -s "$1" ] || { echo "blockstore: the input list $1 is empty" >&2; return 1; }
  k=$(sha256sum < "$1" | cut -c1-20)
  [[ $k =~ ^[0-9a-f]{20}$ ]] || { echo "blockstore: '$k' is not a hash" >&2; return 1; }
  echo "$k"
}

blockstore_lock() {  # STORE KEY
  mkdir -p "$1" || return 1
  exec 9> "$1/$2.lock" || return 1
  flock 9
}

blockstore_replay() {  # STORE KEY DIR
  local e=$1/$2 d=$3 p
  if [ ! -f "$e/complete" ]; then
    rm -rf "$e" "$e.tmp"
    return 1
  fi
  for p in blocks model_out.txt stdout.txt maker; do
    [ -e "$e/$p" ] || { echo "blockstore: $e is complete but has no $p" >&2; return 2; }
  done
  [ -s "$e/stdout.txt" ] || { echo "blockstore: $e's figures are empty" >&2; return 2; }
  rm -rf "$d/blocks"
  cp -r "$e/blocks" "$d/blocks" && cp "$e/model_out.txt" "$d/model_out.txt" ||
    { echo "blockstore: $e could not be copied into $d" >&2; return 2; }
  cat "$e/stdout.txt"
  echo "# block runs and model: reused, made at the same inputs by the run in $(cat "$e/maker")"
  echo "block_runs_reused = 1"
}

blockstore_save() {  # STORE KEY DIR FIGURES
  local e=$1/$2 d=$3
  [ -d "$d/blocks" ] && [ -s "$d/model_out.txt" ] && [ -s "$4" ] ||
    { echo "blockstore: nothing complete to save from $d" >&2; return 1; }
  rm -rf "$e.tmp" && mkdir -p "$e.tmp" || return 1
  cp -r "$d/blocks" "$e.tmp/blocks" && cp "$d/model_out.txt" "$e.tmp/model_out.txt" &&
    grep -v '^block_runs_reused = ' "$4" > "$e.tmp/stdout.txt" && echo "$d" > "$e.tmp/maker" &&
    touch "$e.tmp/complete" && rm -rf "$e" && mv "$e.tmp" "$e"
}
