#!/bin/sh
#-------------------------------------------------------------------------------
# run_bias_review.sh  bias cell at three corners, offset and mirror variants
#-------------------------------------------------------------------------------
set -eu

cd "$(dirname "$0")"

#=== Environment ===============================================================
script=run_bias_review
. ./common.sh

body=../levels.sp
views=../../views/spice
for file in "$body" "$views/cml_bias_x1.spice" "$views/cml_buf_x1.spice" \
            "$views/cml_and2_x1.spice"; do
  [ -f "$file" ] || fail "missing $file"
done

#=== Variants of the bias netlist ==============================================
# offset: 1 mV in series with the gate of M1; mirror: M4 twice M3
variant() {
  case "$1" in
    nominal) cat "$views/cml_bias_x1.spice" ;;
    offset)
      awk '/^xM1$/ { m1 = 1 }
           m1 && /^\+ D1 REP TL VSS/ { sub(/ REP /, " REPO "); m1 = 0 }
           /^\.ENDS/ { print "voffset REPO REP 1m" }
           { print }' "$views/cml_bias_x1.spice" ;;
    mirror)
      awk '/^xM4$/ { m4 = 1 }
           m4 && /^\+ w=/ { sub(/w=.4u. l=.1u. ng=.4./, "w='"'"'8u'"'"' l='"'"'1u'"'"' ng='"'"'8'"'"'"); m4 = 0 }
           { print }' "$views/cml_bias_x1.spice" ;;
  esac
}

# run_case CORNER MOS RES TEMP VDD VARIANT writes $work/VARIANT_CORNER.log
run_case() {
  deck="$6_$1.sp"
  {
    echo "* bias operating point, $6, at $1"
    echo ".lib cornerMOSlv.lib $2"
    echo ".lib cornerRES.lib $3"
    echo ".temp $4"
    echo ".param vdd=$5"
    variant "$6"
    cat "$views/cml_buf_x1.spice" "$views/cml_and2_x1.spice"
    sed -e '1d' -e '/^\.end$/d' "$body"
    echo ".end"
  } > "$work/$deck"
  case "$6" in
    offset) grep -q "^voffset REPO REP 1m" "$work/$deck" || fail "offset not set" ;;
    mirror) grep -q "w='8u' l='1u' ng='8'" "$work/$deck" || fail "mirror not set" ;;
  esac
  run_deck_in_work "$deck" "$work/$6_$1.log"
}

#=== Simulations ===============================================================
# name mos res temp vdd
for corner in "tt mos_tt res_typ 25  1.2" \
              "ss mos_ss res_wcs 125 1.08" \
              "ff mos_ff res_bcs -40 1.32"; do
  for case in nominal offset mirror; do
    run_case $corner "$case"
  done
done

#=== Summary ===================================================================
echo "cml_bias_x1 and cml_buf_x1 schematics, inputs at the weakest legal levels"
echo "swing_mV: replica swing; miss_mV: less 0.40 VDD; buf_mV: buffer swing"
echo "loop_gain: from the set point's move for 1 mV at M1's gate"
echo "mirror_miss_mV: replica swing less 0.40 VDD with M4 twice M3"
printf "%-6s %6s %9s %9s %9s %9s %10s %15s\n" \
       corner vdd swing_mV miss_mV tail_uA buf_mV loop_gain mirror_miss_mV
for corner in "tt 1.2" "ss 1.08" "ff 1.32"; do
  set -- $corner
  swing=$(figure "$work/nominal_$1.log" replica_swing_mv)
  tail=$(figure "$work/nominal_$1.log" tail_ua)
  buffer=$(figure "$work/nominal_$1.log" cml_buf_x1_swing_mv)
  moved=$(figure "$work/offset_$1.log" replica_swing_mv)
  doubled=$(figure "$work/mirror_$1.log" replica_swing_mv)

  # the set point moves by L / (1 + L) of an offset at the input
  summary=$(awk -v vdd="$2" -v s="$swing" -v m="$moved" -v d="$doubled" 'BEGIN {
    shift = m - s
    if (shift <= 0 || shift >= 1) exit 1
    printf "%.1f %.1f %.1f", s - 400 * vdd, shift / (1 - shift), d - 400 * vdd
  }') || fail "$1: the offset moved the set point by $moved - $swing mV"
  set -- "$1" "$2" $summary
  printf "%-6s %6.2f %9.1f %9.1f %9.1f %9.1f %10.1f %15.1f\n" \
         "$1" "$2" "$swing" "$3" "$tail" "$buffer" "$4" "$5"
done
