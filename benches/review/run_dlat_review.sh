#!/bin/sh
#-------------------------------------------------------------------------------
# run_dlat_review.sh  latch hold, clock load and setup at tt and ss
#-------------------------------------------------------------------------------
set -eu

cd "$(dirname "$0")"

#=== Environment ===============================================================
script=run_dlat_review
. ./common.sh

root=../..
extracted=$root/build/extracted
python=$root/.venv/main/bin/python
models=$PDK_ROOT/$PDK/libs.tech/ngspice/models
cells="cml_bias_x1 cml_buf_x1 cml_dlat_x1"
decks="dlat_hold.sp dlat_divider.sp dlat_clock_cap.sp dlat_setup.sp"
workers=3
started=$(date +%s)

[ -x "$python" ]                       || fail "missing $python"
[ -f dlat_review.py ]                  || fail "missing dlat_review.py"
for deck in $decks; do
  [ -f "$deck" ]                       || fail "missing $deck"
done
for file in sg13g2_moslv_parm.lib cornerMOSlv.lib; do
  [ -f "$models/$file" ]               || fail "missing $models/$file"
done
for cell in $cells; do
  [ -f "$extracted/$cell.spice" ] \
    || fail "missing $extracted/$cell.spice (run: signoff extract signoff/cml.toml $cell)"
done

#=== Netlists ==================================================================
# One copy serves every run, so a netlist rewritten meanwhile changes none.
for cell in $cells; do
  grep -qi "^\.subckt $cell " "$extracted/$cell.spice" || fail "$cell.spice holds no subckt $cell"
  cat "$extracted/$cell.spice"
  echo
done > "$work/cells.spice"

#=== Decks =====================================================================
mkdir "$work/decks" "$work/logs"

# make_deck NAME DECK MOS RES CAP TEMP VDD [RISE] writes $work/decks/NAME.sp
make_deck() {
  rise=${8:-1}
  sed -e "s/^\.lib cornerMOSlv\.lib mos_tt\$/.lib cornerMOSlv.lib $3/" \
      -e "s/^\.lib cornerRES\.lib res_typ\$/.lib cornerRES.lib $4/" \
      -e "s/^\.lib cornerCAP\.lib cap_typ\$/.lib cornerCAP.lib $5/" \
      -e "s/^\.temp 25\$/.temp $6/" \
      -e "s/^\.param vdd=1\.2\$/.param vdd=$7/" \
      -e "s/^\.param rise=1\$/.param rise=$rise/" \
      "$2" > "$work/decks/$1.sp"
  for line in ".lib cornerMOSlv.lib $3" ".lib cornerRES.lib $4" ".lib cornerCAP.lib $5" \
              ".temp $6" ".param vdd=$7"; do
    grep -qxF "$line" "$work/decks/$1.sp" || fail "$2: corner line '$line' not set"
  done
  if [ "$2" = dlat_setup.sp ]; then
    grep -qxF ".param rise=$rise" "$work/decks/$1.sp" || fail "$2: direction line not set"
  fi
  echo "$1" >> "$work/jobs.txt"
}

# The setup sweeps are the longest runs and go first.
: > "$work/jobs.txt"
# corner mos res cap temp vdd
for corner in "tt mos_tt res_typ cap_typ 25  1.2" \
              "ss mos_ss res_wcs cap_wcs 125 1.08"; do
  set -- $corner
  make_deck "setup_rise_$1" dlat_setup.sp "$2" "$3" "$4" "$5" "$6" 1
  make_deck "setup_fall_$1" dlat_setup.sp "$2" "$3" "$4" "$5" "$6" 0
done
for corner in "tt mos_tt res_typ cap_typ 25  1.2" \
              "ss mos_ss res_wcs cap_wcs 125 1.08"; do
  set -- $corner
  make_deck "hold_$1"    dlat_hold.sp      "$2" "$3" "$4" "$5" "$6"
  make_deck "divider_$1" dlat_divider.sp   "$2" "$3" "$4" "$5" "$6"
  make_deck "clock_$1"   dlat_clock_cap.sp "$2" "$3" "$4" "$5" "$6"
done

#=== Runs, three workers =======================================================
# Worker k runs every third deck in its own folder and stops at the first
# failure of any worker. Figures are read from standard output alone: with
# both streams in one file, a note on standard error can land inside a line
# that the block-buffered output has only half written.
worker() {
  folder="$work/worker$1"
  mkdir "$folder"
  cp "$work/.spiceinit" "$work/cells.spice" "$folder"
  for name in $(awk -v k="$1" -v n="$workers" '(NR - 1) % n == k' "$work/jobs.txt"); do
    [ ! -f "$work/failed" ] || exit 1
    cp "$work/decks/$name.sp" "$folder/run.sp"
    rm -f "$folder/divider.txt"
    log="$work/logs/$name.log"
    if ! (cd "$folder" && ngspice -b run.sp) > "$log" 2> "$log.err"; then
      touch "$work/failed"
      cat "$log" "$log.err" >&2
      fail "ngspice failed on $name"
    fi
    if grep -qi 'error' "$log" "$log.err"; then
      touch "$work/failed"
      grep -i 'error' "$log" "$log.err" >&2
      fail "ngspice reported an error on $name"
    fi
    case "$name" in
      divider_*)
        [ -f "$folder/divider.txt" ] || { touch "$work/failed"; fail "$name wrote no divider.txt"; }
        mv "$folder/divider.txt" "$work/logs/$name.txt" ;;
    esac
  done
}

run_workers

#=== Figures ===================================================================
"$python" dlat_review.py "$work" "$models" --seconds $(( $(date +%s) - started )) \
  --processes "$(wc -l < "$work/jobs.txt")" --workers "$workers" \
  || fail "figures incomplete"
for cell in $cells; do
  echo "netlist build/extracted/$cell.spice of $(date -u -r "$extracted/$cell.spice" '+%Y-%m-%d %H:%M:%S') UTC"
done
