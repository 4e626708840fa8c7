#!/bin/sh
#-------------------------------------------------------------------------------
# run_review.sh       review decks at tt and ss, summary table
#-------------------------------------------------------------------------------
set -eu

cd "$(dirname "$0")"

#=== Environment ===============================================================
script=run_review
. ./common.sh

techlef="$PDK_ROOT/$PDK/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
[ -f "$techlef" ]                          || fail "missing $techlef"

# and2 widths in um, as instantiated in stack_levels.sp
widths="16 24 32 48"

#=== Simulations ===============================================================
run_corners stack_levels.sp ground_drop.sp

#=== Levels at the weakest legal drive =========================================
echo
echo "Output levels at the weakest legal drive, A = B = 1 (mV below VDD)"
printf "%-6s %-12s %8s %7s %7s %9s %9s %7s\n" \
       corner cell tail_uA V_OH V_OL V_OH-V_OL VDD-V_OL closed
passing=""
for name in ss tt; do
  log="$work/stack_levels_$name.log"
  for cell in buf $(printf " and2_w%s" $widths); do
    tail=$(figure "$log" "${cell}_tail_ua")
    voh=$(figure "$log" "${cell}_voh_mv")
    vol=$(figure "$log" "${cell}_vol_mv")
    closed=$(awk -v h="$voh" -v l="$vol" \
      'BEGIN { print (h <= 40 && l >= 250 && l - h >= 250) ? "pass" : "fail" }')
    printf "%-6s %-12s %8.1f %7.1f %7.1f %9.1f %9.1f %7s\n" \
           "$name" "$cell" "$tail" "$voh" "$vol" \
           "$(awk -v h="$voh" -v l="$vol" 'BEGIN { print l - h }')" \
           "$vol" "$closed"
    if [ "$name" = ss ] && [ "$closed" = pass ]; then
      case "$cell" in and2_w*) passing="$passing ${cell#and2_w}" ;; esac
    fi
  done
done
least=$(echo "$passing" | awk '{
  for (i = 1; i <= NF; i++) if (least == "" || $i + 0 < least + 0) least = $i
} END { print (least == "" ? "none" : least " um") }')
echo "least and2 width meeting the closed levels and 250 mV at ss: $least"

#=== Local ground rise =========================================================
echo
echo "cml_buf_x1 with its own VSS raised by dV, bias on ideal VSS (mV below VDD)"
printf "%-6s %6s %8s %7s %7s %9s\n" corner dV_mV tail_uA V_OH V_OL V_OH-V_OL
for name in tt ss; do
  log="$work/ground_drop_$name.log"
  points=""
  for rise in 0 5 10 20 38; do
    tail=$(figure "$log" "tail_ua_dv$rise")
    voh=$(figure "$log" "voh_mv_dv$rise")
    vol=$(figure "$log" "vol_mv_dv$rise")
    printf "%-6s %6d %8.1f %7.1f %7.1f %9.1f\n" \
           "$name" "$rise" "$tail" "$voh" "$vol" \
           "$(awk -v h="$voh" -v l="$vol" 'BEGIN { print l - h }')"
    points="$points $rise $vol"
  done

  # least-squares slope, sign turned from depth below VDD to V_OL
  echo "$points" | awk -v name="$name" '{
    n = NF / 2
    for (i = 1; i <= NF; i += 2) { sx += $i; sy += $(i + 1) }
    for (i = 1; i <= NF; i += 2) {
      dx = $i - sx / n; sxx += dx * dx; sxy += dx * ($(i + 1) - sy / n)
    }
    printf "%-6s V_OL sensitivity %+.2f mV per mV of dV\n", name, -sxy / sxx
  }'
done

#=== Metal1 VSS rail between straps ============================================
# Uniform load fed from both ends: worst rise is I_total * R_total / 8, so
# rise = j * r * S^2 / 8 with j in A/um and r in ohm/um.  The ss rows scale
# the sheet resistance by the process specification's 3400 ppm/K from 27 C.
rpersq=$(awk '
  $1 == "LAYER" && $2 == "Metal1" { inside = 1 }
  inside && $1 == "RESISTANCE" && $2 == "RPERSQ" { print $3; exit }
  inside && $1 == "END" && $2 == "Metal1" { inside = 0 }
' "$techlef")
case "$rpersq" in
  ""|*[!0-9.]*) fail "Metal1 RESISTANCE RPERSQ not found in the tech LEF" ;;
esac
ss_tail=$(figure "$work/ground_drop_ss.log" tail_ua_dv0)

echo
echo "Metal1 VSS rail, 0.44 um, x1 buffers of 22 slices (10.56 um)"
echo "two_rows: CML also in the flipped row across the rail"
echo "rail_uA: current per 10.56 um of rail; 75.6 um: platform TopMetal1 stripe pitch"
printf "%-12s %8s %8s %11s %9s %9s\n" \
       case ohm_sq rail_uA rise_75.6um S_2mV_um S_5mV_um
awk -v rpersq="$rpersq" -v ss_tail="$ss_tail" 'BEGIN {
  width = 0.44; pitch = 22 * 0.48
  split("tt_one_row ss_one_row tt_two_rows ss_two_rows", label, " ")
  sheet[1] = rpersq;                               current[1] = 112e-6
  sheet[2] = rpersq * (1 + 3400e-6 * (125 - 27));  current[2] = ss_tail * 1e-6
  sheet[3] = sheet[1];                             current[3] = 2 * current[1]
  sheet[4] = sheet[2];                             current[4] = 2 * current[2]
  for (k = 1; k <= 4; k++) {
    a = (current[k] / pitch) * (sheet[k] / width) / 8
    printf "%-12s %8.4f %8.1f %9.2fmV %9.1f %9.1f\n", label[k], sheet[k],
           current[k] * 1e6, a * 75.6 * 75.6 * 1000,
           sqrt(0.002 / a), sqrt(0.005 / a)
  }
}'
