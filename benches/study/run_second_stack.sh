#!/bin/sh
#-------------------------------------------------------------------------------
# run_second_stack.sh latch, mux and xor2 at 0.40 VDD, three corners
#-------------------------------------------------------------------------------
set -eu

cd "$(dirname "$0")"

#=== Environment ===============================================================
script=run_second_stack
. ../review/common.sh

python=../../.venv/main/bin/python
for file in second_divider.sp second_mux.sp second_xor2.sp second_unit.inc second_stack.py \
            stack_study.py; do
  [ -f "$file" ]                       || fail "missing $file"
done
[ -x "$python" ]                       || fail "missing $python (run: make)"

#=== Decks =====================================================================
PYTHONPATH=../.. "$python" second_stack.py decks "$work"
count=$(wc -l < "$work/cases.txt")

#=== Simulations, three at a time ==============================================
# ngspice buffers stdout but not stderr, so the two go to separate files to
# keep its notes out of the middle of a figure line.
start=$(date +%s)
export work
xargs -P 3 -L 1 sh -c '
  cd "$work/$0"
  log="${1%.sp}.log"
  if ! ngspice -b "$1" > "$log" 2> notes.txt; then
    cat notes.txt >&2
    echo "run_second_stack: ngspice failed in $0" >&2
    exit 255
  fi
  if grep -qi error "$log" notes.txt; then
    grep -i error "$log" notes.txt >&2
    echo "run_second_stack: ngspice reported an error in $0" >&2
    exit 255
  fi
' < "$work/cases.txt" || fail "a simulation failed"
finish=$(date +%s)

#=== Tables ====================================================================
PYTHONPATH=../.. "$python" second_stack.py table "$work"
echo
echo "$count ngspice runs in $((finish - start)) s, three at a time"
