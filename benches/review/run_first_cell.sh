#!/bin/sh
#-------------------------------------------------------------------------------
# run_first_cell.sh   and2 pair split and buffer tail drive
#-------------------------------------------------------------------------------
set -eu

cd "$(dirname "$0")"

#=== Environment ===============================================================
script=run_first_cell
. ./common.sh

#=== Simulations ===============================================================
run_corners and2_split.sp tail_drive.sp

#=== and2 pair widths ==========================================================
echo
echo "and2 at the weakest legal drive, A = B = 1, buffer and 5 fF load (mV below VDD)"
printf "%-6s %-5s %8s %8s %8s %7s %7s %7s\n" \
       corner cell upper_um lower_um tail_uA V_OH V_OL swing
for name in tt ss; do
  log="$work/and2_split_$name.log"
  for split in "a16_b16 16.8 16.8" "a16_b48 16.8 48.3" "a32_b16 32.2 16.8"; do
    set -- $split
    tail=$(figure "$log" "${1}_tail_ua")
    voh=$(figure "$log" "${1}_voh_mv")
    vol=$(figure "$log" "${1}_vol_mv")
    swing=$(figure "$log" "${1}_swing_mv")
    printf "%-6s %-5s %8.1f %8.1f %8.1f %7.1f %7.1f %7.1f\n" \
           "$name" and2 "$2" "$3" "$tail" "$voh" "$vol" "$swing"
  done
done

#=== Buffer tail drive =========================================================
echo
echo "cml_buf_x1 tail drive (mV below VDD, uA)"
echo "tail_uA, V_OH, V_OL: A = 1 at the weakest legal levels"
echo "cm40_uA, cm250_uA: both inputs at VDD - 40 mV and at VDD - 250 mV"
printf "%-6s %-5s %7s %7s %8s %8s %7s %7s %8s %9s %7s\n" \
       corner cell tail_um VBN VDD-VBN tail_uA V_OH V_OL cm40_uA cm250_uA drop_%
for name in tt ss; do
  log="$work/tail_drive_$name.log"
  for tail_case in "tail14 1.4" "tail42 4.2"; do
    set -- $tail_case
    vbn=$(figure "$log" "${1}_vbn_mv")
    headroom=$(figure "$log" "${1}_headroom_mv")
    tail=$(figure "$log" "${1}_tail_ua")
    voh=$(figure "$log" "${1}_voh_mv")
    vol=$(figure "$log" "${1}_vol_mv")
    high=$(figure "$log" "${1}_high_ua")
    low=$(figure "$log" "${1}_low_ua")
    drop=$(figure "$log" "${1}_drop_pct")
    printf "%-6s %-5s %7.1f %7.1f %8.1f %8.1f %7.1f %7.1f %8.1f %9.1f %7.1f\n" \
           "$name" buf "$2" "$vbn" "$headroom" "$tail" "$voh" "$vol" \
           "$high" "$low" "$drop"
  done
done
