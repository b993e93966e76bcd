#!/usr/bin/env bash
# The committed include/harx_regs.h equals what tools/gen_regs_header.py writes from
# rtl/harx_regs_pkg.sv (CTest logic.regs_header_fresh; make regs-header writes it again).
# Fails on any difference, a generator that fails, or a missing file.
set -uo pipefail
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$here/../../.." && pwd)
py=${1:-python3}
hdr=$root/include/harx_regs.h
[ -f "$hdr" ] || { echo "fresh.sh: include/harx_regs.h is missing" >&2; exit 1; }
work=$(mktemp -d) || exit 1
trap 'rm -rf "$work"' EXIT
(cd "$root" && "$py" -B tools/gen_regs_header.py rtl/harx_regs_pkg.sv -o "$work/harx_regs.h") ||
  { echo "fresh.sh: the generator failed" >&2; exit 1; }
if ! diff -u "$hdr" "$work/harx_regs.h"; then
  echo "fresh.sh: include/harx_regs.h differs from the generator's output: run make regs-header" >&2
  exit 1
fi
echo "include/harx_regs.h: equal to the generator's output from rtl/harx_regs_pkg.sv"
