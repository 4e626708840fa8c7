#!/bin/sh
#-------------------------------------------------------------------------------
# run_chain.sh        extracted buffer chain at ss, two rates
#-------------------------------------------------------------------------------
set -eu

cd "$(dirname "$0")"

#=== Environment ===============================================================
script=run_chain
. ./common.sh

extracted="${EXTRACTED:-../../build/extracted/cml_buf_x1.spice}"
[ -f buf_chain.sp ]                    || fail "missing buf_chain.sp"
[ -f "$extracted" ]                    || fail "missing $extracted (run: signoff extract signoff/cml.toml cml_buf_x1)"
cp "$extracted" "$work/cml_buf_x1_extracted.spice"

#=== Runs at ss ================================================================
for rate in 1.5g 1.6g; do
  sed -e "s/^\.lib cornerMOSlv\.lib mos_tt\$/.lib cornerMOSlv.lib mos_ss/" \
      -e "s/^\.lib cornerRES\.lib res_typ\$/.lib cornerRES.lib res_wcs/" \
      -e "s/^\.temp 25\$/.temp 125/" \
      -e "s/^\.param vdd=1\.2\$/.param vdd=1.08/" \
      -e "s/ freq=1\.5g / freq=$rate /" \
      buf_chain.sp > "$work/chain_$rate.sp"
  grep -q "freq=$rate " "$work/chain_$rate.sp" || fail "rate $rate not set"
  grep -qx ".lib cornerMOSlv.lib mos_ss" "$work/chain_$rate.sp" || fail "corner not set"
  run_deck_in_work "chain_$rate.sp" "$work/chain_$rate.log"
done

#=== Summary ===================================================================
# Each figure is read into a variable first: a failing substitution inside
# printf's arguments would not stop the script.
log="$work/chain_1.5g.log"
echo "cml_buf_x1 chain, extracted, ss (mos_ss, res_wcs, 1.08 V, 125 C), 5 fF a net"
for name in vbn_mv tail_vds_mv stage1_voh_mv stage1_vol_mv stage1_swing_mv stage5_swing_mv; do
  value=$(figure "$log" "$name")
  printf "%-18s %9.1f\n" "$name" "$value"
done
printf "%-8s %14s %14s\n" rate stage1_mV stage5_mV
for rate in 1.5g 1.6g; do
  first=$(figure "$work/chain_$rate.log" toggle_stage1_mv)
  last=$(figure "$work/chain_$rate.log" toggle_stage5_mv)
  printf "%-8s %14.1f %14.1f\n" "$rate" "$first" "$last"
done

# the first stage is driven by sharp edges, so its toggle swing must be its
# DC swing; a factor of two or a swapped edge shows here
dc=$(figure "$log" stage1_swing_mv)
ac=$(figure "$log" toggle_stage1_mv)
awk -v dc="$dc" -v ac="$ac" 'BEGIN { if (ac < 0.9 * dc || ac > 1.1 * dc) exit 1 }' \
  || fail "stage 1 toggles $ac mV against $dc mV at DC"
