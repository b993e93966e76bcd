#!/usr/bin/env bash
# Runs the project's unit and product tests (CTest) and closes on a line "N passed, N failed".
# A test named in tests/known-misses (one name a line, with its reason) is a listed miss: it
# still runs and is reported, but does not fail the run. Any other failure does.
set -uo pipefail
build=${1:-build/cmake}
log=$(mktemp)
# side by side, one test a core: each test that builds or simulates works in its own mktemp folder
(cd "$build" && ctest --output-on-failure --timeout 900 -j "$(nproc)") >"$log" 2>&1
rc=$?
cat "$log"
passed=$(grep -cE '^ *[0-9]+/[0-9]+ Test +#[0-9]+: .* +Passed' "$log")
failed_names=$(grep -E '^ *[0-9]+/[0-9]+ Test +#[0-9]+: .*(\*\*\*|Failed|Not Run|Timeout|Exception)' "$log" \
  | sed -E 's/^ *[0-9]+\/[0-9]+ Test +#[0-9]+: ([^ ]+).*/\1/')
failed=0; unlisted=0
for name in $failed_names; do
  failed=$((failed + 1))
  if [ -f tests/known-misses ] && grep -qE "^${name}([[:space:]]|$)" tests/known-misses; then
    echo "listed miss: $name ($(grep -E "^${name}([[:space:]]|$)" tests/known-misses | cut -d' ' -f2-))"
  else
    unlisted=$((unlisted + 1))
  fi
done
total=$(grep -oE 'tests failed out of [0-9]+' "$log" | grep -oE '[0-9]+$')
rm -f "$log"
if [ -z "$total" ] || [ $((passed + failed)) -ne "$total" ]; then
  echo "tests: could not read CTest's results (passed $passed, failed $failed, total ${total:-none})" >&2
  echo "$passed passed, $failed failed"
  exit 1
fi
echo "$passed passed, $failed failed"
[ "$unlisted" -eq 0 ] || exit 1
[ "$rc" -eq 0 ] || [ "$failed" -gt 0 ] || exit 1
exit 0
