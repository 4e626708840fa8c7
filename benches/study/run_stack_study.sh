#!/bin/sh
#-------------------------------------------------------------------------------
# run_stack_study.sh  stacked and2, mux and divider at tt and ss
#-------------------------------------------------------------------------------
set -eu

cd "$(dirname "$0")"

#=== Environment ===============================================================
script=run_stack_study
. ../review/common.sh

python=../../.venv/main/bin/python
extracted="${EXTRACTED:-../../build/extracted/cml_buf_x1.spice}"
for file in stack_and2.sp stack_mux.sp stack_divider.sp stack_study.py; do
  [ -f "$file" ]                       || fail "missing $file"
done
[ -x "$python" ]                       || fail "missing $python (run: make)"
[ -f "$extracted" ]                    || fail "missing $extracted (run: signoff extract signoff/cml.toml cml_buf_x1)"
cp "$extracted" "$work/cml_buf_x1_extracted.spice"

#=== Decks =====================================================================
PYTHONPATH=../.. "$python" stack_study.py decks "$work"
count=$(wc -l < "$work/cases.txt")

#=== Simulations, three at a time ==============================================
start=$(date +%s)
export work
xargs -P 3 -L 1 sh -c '
  cd "$work/$0"
  log="${1%.sp}.log"
  if ! ngspice -b "$1" > "$log" 2>&1; then
    echo "run_stack_study: ngspice failed in $0" >&2
    exit 255
  fi
  if grep -qi error "$log"; then
    grep -i error "$log" >&2
    echo "run_stack_study: ngspice reported an error in $0" >&2
    exit 255
  fi
' < "$work/cases.txt" || fail "a simulation failed"
finish=$(date +%s)

#=== Table =====================================================================
PYTHONPATH=../.. "$python" stack_study.py table "$work"
echo
echo "$count ngspice runs in $((finish - start)) s, three at a time"
