# osc_check.sh: the oscillation check that the ring's measurement scripts share
# (benches/iq/iq_measure.sh, benches/ring/ring_measure.sh), sourced by them.
#
#   osc_check NAME MEAS TABLE FROM TO SWING_MIN SIGNAL...
#
# In each half of [FROM, TO] (s), every SIGNAL (a differential column of TABLE) must cross
# +SWING_MIN and -SWING_MIN rising (harx-meas freq --threshold) as many times as 0 V, to within
# one crossing: a clock that stops, dies away or swings less than SWING_MIN V fails. On a
# failure it prints "NAME: ..." on stderr and exits the calling script with 1; a harx-meas
# failure at 0 V is one too. It writes only in a temporary folder of its own.
osc_check() {
  local name=$1 meas=$2 table=$3 from=$4 to=$5 swing=$6; shift 6
  local tmp mid sig half a b lvl n0 nl d
  [ $# -gt 0 ] || { echo "$name: osc_check: no signal named" >&2; exit 1; }
  tmp=$(mktemp -d) || { echo "$name: osc_check: no temporary folder" >&2; exit 1; }
  mid=$(awk -v a="$from" -v b="$to" 'BEGIN{printf "%.9e", (a+b)/2}')
  for sig in "$@"; do
    for half in "$from $mid" "$mid $to"; do
      read -r a b <<< "$half"
      if ! "$meas" freq --table "$table" --signal "$sig" --from "$a" --to "$b" --threshold 0 \
           > "$tmp/osc0" 2> "$tmp/osc0.err"; then
        echo "$name: harx-meas freq failed: $(cat "$tmp/osc0.err")" >&2; rm -rf "$tmp"; exit 1
      fi
      n0=$(awk '$1 == "cycles" && $2 == "=" {print $3}' "$tmp/osc0")
      [ -n "$n0" ] || { echo "$name: no cycles was printed" >&2; rm -rf "$tmp"; exit 1; }
      for lvl in "$swing" "-$swing"; do
        if ! "$meas" freq --table "$table" --signal "$sig" --from "$a" --to "$b" --threshold "$lvl" \
             > "$tmp/oscl" 2> "$tmp/oscl.err"; then
          echo "$name: $sig never crosses $lvl V twice from $a to $b s: it swings less than" \
            "$swing V or stops ($(cat "$tmp/oscl.err"))" >&2
          rm -rf "$tmp"; exit 1
        fi
        nl=$(awk '$1 == "cycles" && $2 == "=" {print $3}' "$tmp/oscl")
        [ -n "$nl" ] || { echo "$name: no cycles was printed" >&2; rm -rf "$tmp"; exit 1; }
        d=$(( n0 - nl )); d=${d#-}
        if [ "$d" -gt 1 ]; then
          echo "$name: $sig crosses $lvl V $nl times but 0 V $n0 times from $a to $b s:" \
            "it swings less than $swing V or stops" >&2
          rm -rf "$tmp"; exit 1
        fi
      done
    done
  done
  rm -rf "$tmp"
}
