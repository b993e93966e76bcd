#!/usr/bin/env bash
# include/harx_regs.h compiles as C and as C++ with every warning an error (CTest
# logic.regs_header_c and logic.regs_header_cxx): use_header.c beside this script, which also
# checks the map's consistency at compile time (static assertions).
#   compile.sh c   CC      C11 with -Wall -Wextra -Werror -pedantic
#   compile.sh cxx CXX     C++17, the same flags, the same file read as C++
# Fails on a missing compiler, a missing header or file, any warning or error.
set -uo pipefail
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$here/../../.." && pwd)
lang=${1:-}
cc=${2:-}
[ -n "$lang" ] && [ -n "$cc" ] || { echo "compile.sh: usage: compile.sh c|cxx COMPILER" >&2; exit 2; }
command -v "$cc" >/dev/null 2>&1 || { echo "compile.sh: compiler '$cc' not found" >&2; exit 2; }
[ -f "$root/include/harx_regs.h" ] || { echo "compile.sh: include/harx_regs.h is missing" >&2; exit 2; }
work=$(mktemp -d) || exit 2
trap 'rm -rf "$work"' EXIT
flags=(-Wall -Wextra -Werror -pedantic -I "$root/include" -c -o "$work/use.o")
case $lang in
  c)   "$cc" -std=c11 -x c "${flags[@]}" "$here/use_header.c" ;;
  cxx) "$cc" -std=c++17 -x c++ "${flags[@]}" "$here/use_header.c" ;;
  *)   echo "compile.sh: unknown language '$lang'" >&2; exit 2 ;;
esac
rc=$?
[ "$rc" -eq 0 ] && [ -s "$work/use.o" ] || { echo "compile.sh: $lang compile failed (exit $rc)" >&2; exit 1; }
echo "include/harx_regs.h: compiles as $lang ($cc) with -Wall -Wextra -Werror -pedantic"
