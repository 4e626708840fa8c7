#!/bin/sh
#-------------------------------------------------------------------------------
# run_buffer_study.sh buffer sizes swept at tt and ss
#-------------------------------------------------------------------------------
set -eu

cd "$(dirname "$0")"

#=== Environment ===============================================================
script=run_buffer_study
. ../review/common.sh

root=$(cd ../.. && pwd)
python="$root/.venv/main/bin/python"
[ -x "$python" ]                       || fail "missing $python"
[ -f buffer.sp ]                       || fail "missing buffer.sp"
[ -f buffer_study.py ]                 || fail "missing buffer_study.py"
cp buffer.sp buffer_study.py "$work/"
export PYTHONPATH="$root"

rates="0.5 0.75 1 1.25 1.28 1.5 1.75 2 2.25 2.5 2.56 2.75 3 3.25 3.5 3.75 4"
jobs=3

#=== Candidates ================================================================
# name units pair_fingers_per_unit tail_fingers_per_unit, 0.70 um fingers
: > "$work/candidates"
for units in 1 1.5 2 3; do
  for pair in 8 12 16 24; do
    for tail in 2 4; do
      echo "k${units}_p${pair}_t${tail} $units $pair $tail" >> "$work/candidates"
    done
  done
done

#=== Width in slices ===========================================================
# A variant that the compactor refuses is sized from its gate count against
# cml_buf_x1, and the refusal is printed below the tables.
: > "$work/widths"
: > "$work/refusals"
while read -r name units pair tail; do
  pair_ng=$(awk -v k="$units" -v n="$pair" 'BEGIN { print k * n }')
  tail_ng=$(awk -v k="$units" -v n="$tail" 'BEGIN { print k * n }')
  cell=$(echo "cml_buf_$name" | tr . p)
  "$python" "$work/buffer_study.py" width "$cell" "$units" "$pair_ng" "$tail_ng" \
    "$work/root" "$work/out" > "$work/$cell.width" 2>&1 || fail "no width for $cell"
  slices=$(figure "$work/$cell.width" slices)
  compacted=$(figure "$work/$cell.width" compacted)
  if [ "$compacted" = 0 ]; then
    message=$(sed -n 's/^refused: //p' "$work/$cell.width")
    [ -n "$message" ]                  || fail "no refusal message for $cell"
    echo "$name: $message" >> "$work/refusals"
  fi
  echo "$name $units $pair_ng $tail_ng $slices $compacted" >> "$work/widths"
done < "$work/candidates"

#=== Decks =====================================================================
: > "$work/runs"
for corner in "ss mos_ss res_wcs cap_wcs 125 1.08" "tt mos_tt res_typ cap_typ 25 1.2"; do
  set -- $corner
  while read -r name units pair_ng tail_ng slices compacted; do
    for rate in $rates; do
      run="$work/run/$1/$name/$rate"
      mkdir -p "$run"
      cp "$work/.spiceinit" "$run/"
      sed -e "s/^\.lib cornerMOSlv\.lib mos_tt\$/.lib cornerMOSlv.lib $2/" \
          -e "s/^\.lib cornerRES\.lib res_typ\$/.lib cornerRES.lib $3/" \
          -e "s/^\.lib cornerCAP\.lib cap_typ\$/.lib cornerCAP.lib $4/" \
          -e "s/^\.temp 25\$/.temp $5/" \
          -e "s/^\.param vdd=1\.2\$/.param vdd=$6/" \
          -e "s/^\.param units=.*\$/.param units=$units pair_ng=$pair_ng tail_ng=$tail_ng tail_l=0.5 slices=$slices freq=${rate}g/" \
          buffer.sp > "$run/buffer.sp"
      for line in ".lib cornerMOSlv.lib $2" ".lib cornerRES.lib $3" ".lib cornerCAP.lib $4" \
                  ".temp $5" ".param vdd=$6" \
                  ".param units=$units pair_ng=$pair_ng tail_ng=$tail_ng tail_l=0.5 slices=$slices freq=${rate}g"; do
        grep -qxF "$line" "$run/buffer.sp" || fail "$run: line '$line' not set"
      done
      echo "$run $rate" >> "$work/runs"
    done
  done < "$work/widths"
done

#=== Runs ======================================================================
# Each run judges its own waveform and removes it, to keep the folder small.
cat > "$work/job.sh" <<EOF
#!/bin/sh
set -eu
cd "\$1"
if ! ngspice -b buffer.sp > log 2>&1 || grep -qi error log; then
  echo "$script: ngspice failed in \$1" >&2
  exit 1
fi
frequency=\$(awk -v r="\$2" 'BEGIN { print r * 1e9 }')
"$python" "$work/buffer_study.py" judge wave.txt "\$frequency" >> log
if [ "\$2" = 0.5 ]; then
  "$python" "$work/buffer_study.py" edges wave.txt "\$frequency" >> log
fi
rm -f wave.txt
EOF
count=$(wc -l < "$work/runs")
started=$(date +%s)
xargs -P "$jobs" -L 1 sh "$work/job.sh" < "$work/runs" || fail "a run failed"
finished=$(date +%s)

#=== Tables ====================================================================
# Each figure is read into a variable first: a failing substitution inside
# printf's arguments would not stop the script.
opening() {
  crossings=$(figure "$1" "stage$2_crossings")
  if [ "$crossings" -ge 3 ]; then
    figure "$1" "stage$2_opening_mv"
  else
    echo stuck
  fi
}

: > "$work/floor"
for corner in "tt mos_tt, res_typ, cap_typ, 25 C, VDD 1.20 V" \
              "ss mos_ss, res_wcs, cap_wcs, 125 C, VDD 1.08 V"; do
  name_of_corner=${corner%% *}
  echo
  echo "$name_of_corner: ${corner#* }; inputs VDD-250 mV and VDD-40 mV, 30 ps edges; 5 fF a net"
  printf "%-14s %5s %5s %5s %6s %6s %6s %6s %6s %6s %6s %6s %6s %7s %7s %6s %6s %7s %5s\n" \
    candidate k pair tail vdd-oh vdd-ol swing swing5 delay cin_A supply tailds vdsat \
    open1.28 open2.56 max1 max5 slices floor
  printf "%-14s %5s %5s %5s %6s %6s %6s %6s %6s %6s %6s %6s %6s %7s %7s %6s %6s %7s %5s\n" \
    "" units um/u um/u mV mV mV mV ps fF uA mV mV mV mV GHz GHz "" ""
  while read -r name units pair_ng tail_ng slices compacted; do
    base="$work/run/$name_of_corner/$name"
    log="$base/0.5/log"
    voh=$(figure "$log" vdd_voh_mv)
    vol=$(figure "$log" vdd_vol_mv)
    swing=$(figure "$log" swing_mv)
    swing5=$(figure "$log" stage5_swing_mv)
    delay=$(figure "$log" delay_ps)
    cin=$(figure "$log" cin_ff)
    supply=$(figure "$log" supply_ua)
    vds=$(figure "$log" tail_vds_mv)
    vdsat=$(figure "$log" tail_vdsat_mv)
    open128=$(opening "$base/1.28/log" 5)
    open256=$(opening "$base/2.56/log" 5)
    pass128=$(figure "$base/1.28/log" stage5_passes)

    max1=none
    max5=none
    for rate in $rates; do
      one=$(figure "$base/$rate/log" stage1_passes)
      five=$(figure "$base/$rate/log" stage5_passes)
      [ "$one" = 1 ] && max1=$rate
      [ "$five" = 1 ] && max5=$rate
    done

    levels=$(awk -v oh="$voh" -v ol="$vol" -v s="$swing" \
      'BEGIN { print (oh <= 40 && ol >= 250 && s >= 250 && s <= 400) ? 1 : 0 }')
    floor=no
    [ "$levels" = 1 ] && [ "$pass128" = 1 ] && floor=yes
    echo "$name_of_corner $name $units $slices $supply $floor" >> "$work/floor"

    pair_um=$(awk -v n="$pair_ng" -v k="$units" 'BEGIN { printf "%.1f", n * 0.7 / k }')
    tail_um=$(awk -v n="$tail_ng" -v k="$units" 'BEGIN { printf "%.1f", n * 0.7 / k }')
    [ "$compacted" = 1 ] && width="$slices" || width="~$slices"
    printf "%-14s %5s %5s %5s %6.1f %6.1f %6.1f %6.1f %6.1f %6.2f %6.1f %6.1f %6.1f %7s %7s %6s %6s %7s %5s\n" \
      "$name" "$units" "$pair_um" "$tail_um" "$voh" "$vol" "$swing" "$swing5" "$delay" "$cin" "$supply" \
      "$vds" "$vdsat" "$open128" "$open256" "$max1" "$max5" "$width" "$floor"
  done < "$work/widths"
done

#=== Notes =====================================================================
echo
echo "Swing is stage 1 at the weakest drive, and swing5 is stage 5 inside the chain."
echo "Delay is stage 2 into stage 3 at 0.5 GHz, the mean of both edges."
echo "cin_A is the charge into stage 1's A over 210 mV."
echo "max1 and max5 are the highest passing rates of the list at stages 1 and 5."
echo "Tails are 0.5 um long, and ~ marks a width estimated from the gate count."
if [ -s "$work/refusals" ]; then
  echo
  echo "refused by the compactor:"
  cat "$work/refusals"
fi

# least units meeting the floor at both corners, then fewest slices, then least current
choice=$(awk '$6 == "yes" { n[$2]++; k[$2] = $3; s[$2] = $4; if ($1 == "tt") i[$2] = $5 }
              END { for (c in n) if (n[c] == 2) print k[c], s[c], i[c], c }' "$work/floor" \
         | sort -k1,1g -k2,2n -k3,3g | head -1)
echo
echo "ngspice runs: $count, $(( finished - started )) s with $jobs at a time"
if [ -n "$choice" ]; then
  echo "least candidate meeting the floor at tt and ss: ${choice##* }"
else
  echo "no candidate meets the floor at tt and ss"
fi
