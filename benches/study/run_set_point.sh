#!/bin/sh
#-------------------------------------------------------------------------------
# run_set_point.sh    buffer and bias at 0.37, 0.40 and 0.43 VDD
#-------------------------------------------------------------------------------
set -eu

cd "$(dirname "$0")"

#=== Environment ===============================================================
script=run_set_point
. ../review/common.sh

root=$(cd ../.. && pwd)
python=$root/.venv/main/bin/python
[ -f set_point.py ]                    || fail "missing set_point.py"
[ -f and2_tall.py ]                    || fail "missing and2_tall.py"
[ -x "$python" ]                       || fail "missing $python (run: make)"
command -v signoff >/dev/null 2>&1     || fail "signoff not found"
for stick in "$root/cells/cml_buf_x1/cml_buf_x1.stick" "$root/cells/cml_bias_x1/cml_bias_x1.stick"; do
  [ -f "$stick" ]                      || fail "missing $stick"
done

#=== Study =====================================================================
# Layout, extraction and every ngspice run, three at a time; the table goes to
# build/study/set_point/results.md as well.
cd "$root"
PYTHONPATH=. "$python" benches/study/set_point.py "$@" || fail "the study failed"
