#-------------------------------------------------------------------------------
# common.sh           kit set-up and helpers of the review scripts
#-------------------------------------------------------------------------------
# Sourced with $script set to the caller's name.

# The shell may carry another kit's PDK name, and the kit's .spiceinit builds
# its model paths from it.
export PDK=ihp-sg13g2
export OMP_NUM_THREADS=1

fail() {
  echo "$script: $*" >&2
  exit 1
}

[ -n "${PDK_ROOT:-}" ]                 || fail "PDK_ROOT is not set"
command -v ngspice >/dev/null 2>&1     || fail "ngspice not found"
command -v awk >/dev/null 2>&1         || fail "awk not found"
spiceinit="$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit"
[ -f "$spiceinit" ]                    || fail "missing $spiceinit"

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT INT TERM
cp "$spiceinit" "$work/.spiceinit"

# figure LOG NAME prints one number or stops the run
figure() {
  count=$(awk -v name="$2" '$1 == name && $2 == "=" { n++ } END { print n + 0 }' "$1")
  [ "$count" -le 1 ] || fail "figure $2 printed $count times in $(basename "$1")"
  value=$(awk -v name="$2" '$1 == name && $2 == "=" { print $3 }' "$1")
  [ -n "$value" ] || fail "figure $2 missing in $(basename "$1")"
  echo "$value" | awk '!/^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$/ { exit 1 }' \
    || fail "figure $2 is no number in $(basename "$1"): $value"
  echo "$value"
}

# No run has a time limit. Every operating point ends within ngspice's
# iteration limits (its defaults itl1=100, itl2=50, gminsteps=1 and
# srcsteps=1), which the review decks state and levels.sp leaves unset.

# run_deck_in_work DECK LOG runs a deck of $work and stops on any error
run_deck_in_work() {
  if ! (cd "$work" && ngspice -b "$1") > "$2" 2>&1; then
    cat "$2" >&2
    fail "ngspice failed on $1"
  fi
  if grep -qi 'error' "$2"; then
    grep -i 'error' "$2" >&2
    fail "ngspice reported an error on $1"
  fi
}

# run_deck DECK CORNER MOS RES TEMP VDD writes $work/DECK_CORNER.log
run_deck() {
  base=${1%.sp}
  case_deck="$work/${base}_$2.sp"
  sed -e "s/^\.lib cornerMOSlv\.lib mos_tt\$/.lib cornerMOSlv.lib $3/" \
      -e "s/^\.lib cornerRES\.lib res_typ\$/.lib cornerRES.lib $4/" \
      -e "s/^\.temp 25\$/.temp $5/" \
      -e "s/^\.param vdd=1\.2\$/.param vdd=$6/" \
      "$1" > "$case_deck"

  for line in ".lib cornerMOSlv.lib $3" ".lib cornerRES.lib $4" \
              ".temp $5" ".param vdd=$6"; do
    grep -qxF "$line" "$case_deck" || fail "$1: corner line '$line' not set"
  done

  run_deck_in_work "${base}_$2.sp" "$work/${base}_$2.log"
}

# run_corners DECK ... runs every deck at tt and ss
run_corners() {
  for deck in "$@"; do
    [ -f "$deck" ] || fail "missing $deck"
  done
  # name mos res temp vdd
  for corner in "tt mos_tt res_typ 25  1.2" \
                "ss mos_ss res_wcs 125 1.08"; do
    for deck in "$@"; do
      run_deck "$deck" $corner
    done
  done
}

# run_workers starts the caller's worker function $workers times, numbered
# from 0, and stops once all have ended if any failed
run_workers() {
  pids=""
  k=0
  while [ "$k" -lt "$workers" ]; do
    worker "$k" &
    pids="$pids $!"
    k=$((k + 1))
  done
  failed=0
  for pid in $pids; do
    wait "$pid" || failed=1
  done
  [ "$failed" -eq 0 ] || fail "a worker failed"
}
