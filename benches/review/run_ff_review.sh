#!/bin/sh
#-------------------------------------------------------------------------------
# run_ff_review.sh    levels, swing and headroom at ff, with mismatch
#-------------------------------------------------------------------------------
set -eu

cd "$(dirname "$0")"

#=== Environment ===============================================================
script=run_ff_review
. ./common.sh

root=../..
extracted=$root/build/extracted
check_out=build/review/ff_check
cells="cml_bias_x1 cml_buf_x1 cml_and2_x1"
samples=${FF_REVIEW_SAMPLES-200}
workers=3
ff_vdd=1.32
started=$(date +%s)

case "$samples" in
  ""|*[!0-9]*|0|1) fail "FF_REVIEW_SAMPLES must be a count of two or more" ;;
esac
command -v signoff >/dev/null 2>&1     || fail "signoff not found"
[ -f ff_levels.sp ]                    || fail "missing ff_levels.sp"
for cell in $cells; do
  [ -f "$extracted/$cell.spice" ] \
    || fail "missing $extracted/$cell.spice (run: signoff extract signoff/cml.toml $cell)"
done

#=== Limits ====================================================================
# printed against the ff figures, never gating
voh_max=40
vol_min=350
swing_min=350
swing_max=643
tail_min=87
tail_max=146
headroom_min=0

#=== Figure readers ============================================================
# get(NAME) returns one number printed as "NAME = value" or stops with the
# reason; the caller's awk collects count[] and value[] first.
awk_get='
function get(name) {
  if (!(name in count)) { printf "figure %s missing in %s\n", name, log_name > "/dev/stderr"; exit 1 }
  if (count[name] > 1) {
    printf "figure %s printed %d times in %s\n", name, count[name], log_name > "/dev/stderr"; exit 1
  }
  if (value[name] !~ /^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$/) {
    printf "figure %s is no number in %s: %s\n", name, log_name, value[name] > "/dev/stderr"; exit 1
  }
  return value[name] + 0
}
$2 == "=" { count[$1]++; value[$1] = $3 }
'

# pick LOG NAME ... prints "NAME value" for each name or stops the run
pick() {
  log=$1
  shift
  awk -v log_name="$(basename "$log")" -v names="$*" "$awk_get"'
    END {
      n = split(names, name, " ")
      for (i = 1; i <= n; i++) print name[i], get(name[i])
    }' "$log" || fail "unreadable figures in $(basename "$log")"
}

# reduce LOG prints the worst levels, swings and headroom of one run as
# "NAME value"; fingers.txt lists "cell finger gate width" of every MOS.
# Z is high in the last vector only, Z_N in every other; vector n holds
# A = n mod 2 and B = n div 2.
reduce() {
  awk -v log_name="$(basename "$1")" -v fingers="$work/fingers.txt" "$awk_get"'
    function level(cell, tag, vectors,   v, z, n, first, zh, zl_min, zl_max, nl, nh_min, nh_max) {
      first = 1
      for (v = 0; v < vectors - 1; v++) {
        z = get(tag "_z_drop_mv_v" v)
        n = get(tag "_z_n_drop_mv_v" v)
        if (first || z < zl_min) zl_min = z
        if (first || z > zl_max) zl_max = z
        if (first || n < nh_min) nh_min = n
        if (first || n > nh_max) nh_max = n
        first = 0
      }
      zh = get(tag "_z_drop_mv_v" (vectors - 1))
      nl = get(tag "_z_n_drop_mv_v" (vectors - 1))
      print cell "_voh_drop_mv", (zh > nh_max ? zh : nh_max)
      print cell "_vol_drop_mv", (zl_min < nl ? zl_min : nl)
      print cell "_swing_mv", (zl_min - zh < nl - nh_max ? zl_min - zh : nl - nh_max)
      print cell "_swing_greatest_mv", (zl_max - zh > nl - nh_min ? zl_max - zh : nl - nh_min)
    }

    # role of a finger in vector v, empty while it is the off side of its pair
    function role(tag, gate, v,   a, b) {
      a = v % 2
      b = int(v / 2)
      if (gate == "VBN") return "tail"
      if (tag == "buf" && (gate == "A" && a || gate == "A_N" && !a)) return "pair"
      if (tag == "and2" && (gate == "A" && a || gate == "A_N" && !a)) return "upper"
      if (tag == "and2" && (gate == "B" && b || gate == "B_N" && !b)) return "lower"
      return ""
    }

    END {
      print "replica_swing_mv", get("replica_swing_mv")
      print "tail_ua", get("tail_ua")
      level("cml_buf_x1", "buf", 2)
      level("cml_and2_x1", "and2", 4)

      while ((getline line < fingers) > 0) {
        split(line, field, " ")
        tag = field[1]
        vectors = tag == "buf" ? 2 : 4
        cell = tag == "buf" ? "cml_buf_x1" : "cml_and2_x1"
        for (v = 0; v < vectors; v++) {
          r = role(tag, field[3], v)
          if (r == "") continue
          h = get(tag "_" field[2] "_headroom_mv_v" v)
          key = cell "_v" v "_" r "_headroom_mv"
          if (!(key in least) || h < least[key]) least[key] = h
        }
      }
      close(fingers)
      for (key in least) print key, least[key]
    }' "$1" || fail "unreadable figures in $(basename "$1")"
}

#=== Netlists ==================================================================
# One copy serves every run, so a netlist rewritten meanwhile changes none.
for cell in $cells; do
  grep -qi "^\.subckt $cell " "$extracted/$cell.spice" || fail "$cell.spice holds no subckt $cell"
  cat "$extracted/$cell.spice"
  echo
done > "$work/cells.spice"

# Every MOS of the buffer and the and2 is a finger of the tail (gate VBN) or
# of a pair (A, A_N, B, B_N). In the extracted netlists a net's other pieces
# are NET__*, so the gate's net is its name up to "__". The and2's B_N side
# must drain into Z, which leaves the upper pair idle while B = 0.
awk '
  BEGIN { bad = 0 }
  tolower($1) == ".subckt" { cell = $2; next }
  tolower($1) == ".ends" { cell = ""; next }
  cell != "cml_buf_x1" && cell != "cml_and2_x1" { next }
  /^\+/ { print "continuation line in " cell ": " $0 > "/dev/stderr"; bad = 1; exit }
  /^[Xx]/ && $5 == "rppd" { next }
  /^[Xx]/ {
    gate = $3
    sub(/__.*/, "", gate)
    tag = cell == "cml_buf_x1" ? "buf" : "and2"
    known = gate == "VBN" || gate == "A" || gate == "A_N" || tag == "and2" && (gate == "B" || gate == "B_N")
    if ($6 != "sg13_lv_nmos" || !known || tolower($1) !~ /^x[0-9a-z_]+$/) {
      print "unexpected device in " cell ": " $0 > "/dev/stderr"; bad = 1; exit
    }
    drain = $2
    source = $4
    sub(/__.*/, "", drain)
    sub(/__.*/, "", source)
    if (gate == "B_N" && drain != "Z" && source != "Z") {
      print "B_N finger of cml_and2_x1 not on Z: " $0 > "/dev/stderr"; bad = 1; exit
    }
    w = $0
    sub(/.* w=/, "", w)
    sub(/u .*/, "", w)
    print tag, tolower($1), gate, w
  }
  END { exit bad }
' "$work/cells.spice" > "$work/fingers.txt" || fail "unreadable extracted netlists"

for need in "buf VBN" "buf A" "buf A_N" "and2 VBN" "and2 A" "and2 A_N" "and2 B" "and2 B_N"; do
  set -- $need
  awk -v tag="$1" -v gate="$2" '$1 == tag && $3 == gate { n++ } END { exit n == 0 }' \
    "$work/fingers.txt" || fail "no finger of $1 with gate $2 in the extracted netlists"
done

# Vds - Vdsat of every finger in each vector, from PSP103's vds and vdss,
# both in the orientation the model conducts in
awk '{
  instance = $1 == "buf" ? "xbuf" : "xand"
  device = "@n." instance "." $2 ".nsg13_lv_nmos"
  printf "let headroom = (%s[vds]-%s[vdss])*1000\n", device, device
  printf "echo \"%s_%s_headroom_mv_v$vector = $&headroom\"\n", $1, $2
}' "$work/fingers.txt" > "$work/probes.inc"

#=== Decks =====================================================================
mkdir "$work/decks" "$work/logs"

# make_deck NAME MOS RES CAP TEMP VDD SEED writes $work/decks/NAME.sp
make_deck() {
  sed -e "s/^\.lib cornerMOSlv\.lib mos_tt\$/.lib cornerMOSlv.lib $2/" \
      -e "s/^\.lib cornerRES\.lib res_typ\$/.lib cornerRES.lib $3/" \
      -e "s/^\.lib cornerCAP\.lib cap_typ\$/.lib cornerCAP.lib $4/" \
      -e "s/^\.temp 25\$/.temp $5/" \
      -e "s/^\.param vdd=1\.2\$/.param vdd=$6/" \
      -e "s/^\.option seed=1\$/.option seed=$7/" \
      ff_levels.sp > "$work/decks/$1.sp"
  for line in ".lib cornerMOSlv.lib $2" ".lib cornerRES.lib $3" ".lib cornerCAP.lib $4" \
              ".temp $5" ".param vdd=$6" ".option seed=$7"; do
    grep -qxF "$line" "$work/decks/$1.sp" || fail "ff_levels.sp: corner line '$line' not set"
  done
  echo "$1" >> "$work/jobs.txt"
}

: > "$work/jobs.txt"
# name mos res cap temp vdd seed
make_deck ff mos_ff res_bcs cap_bcs -40 "$ff_vdd" 1
make_deck tt mos_tt res_typ cap_typ 25  1.2  1
make_deck ss mos_ss res_wcs cap_wcs 125 1.08 1
seed=1
while [ "$seed" -le "$samples" ]; do
  make_deck "sample_$seed" mos_ff_mismatch res_bcs_mismatch cap_bcs_mismatch -40 "$ff_vdd" "$seed"
  seed=$((seed + 1))
done

#=== Cross-check against levels.sp =============================================
# signoff extracts the layout afresh; its netlists are compared below with the
# ones in build/extracted. It runs before the workers start, so that no more
# than three ngspice processes run at once.
if ! (cd "$root" && signoff sim signoff/cml.toml levels --corner tt,ss --samples 0 \
        --out "$check_out") > "$work/signoff.log" 2>&1; then
  cat "$work/signoff.log" >&2
  fail "signoff sim failed"
fi
for corner in tt ss; do
  for file in run.log cells.spice; do
    [ -f "$root/$check_out/spec/levels/$corner/$file" ] \
      || fail "signoff sim left no $check_out/spec/levels/$corner/$file"
  done
done

# body CELL FILE prints the cell's subckt without comments and blank lines
body() {
  awk -v cell="$1" '
    tolower($1) == ".subckt" && $2 == cell { inside = 1 }
    inside && !/^[*]/ && NF > 0 { print }
    inside && tolower($1) == ".ends" { inside = 0 }
  ' "$2"
}
stale=""
for cell in $cells; do
  body "$cell" "$work/cells.spice" > "$work/ours.txt"
  body "$cell" "$root/$check_out/spec/levels/tt/cells.spice" > "$work/theirs.txt"
  cmp -s "$work/ours.txt" "$work/theirs.txt" || stale="$stale $cell"
done

#=== Runs, three workers =======================================================
# Worker k runs every third deck in its own folder and stops at the first
# failure of any worker. Figures are read from standard output alone: with
# both streams in one file, a note on standard error can land inside a line
# that the block-buffered output has only half written.
worker() {
  folder="$work/worker$1"
  mkdir "$folder"
  cp "$work/.spiceinit" "$work/cells.spice" "$work/probes.inc" "$folder"
  for name in $(awk -v k="$1" -v n="$workers" '(NR - 1) % n == k' "$work/jobs.txt"); do
    [ ! -f "$work/failed" ] || exit 1
    cp "$work/decks/$name.sp" "$folder/run.sp"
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
  done
}

run_workers

#=== Figures ===================================================================
for name in $(cat "$work/jobs.txt"); do
  reduce "$work/logs/$name.log" > "$work/logs/$name.fig"
done

# The reduced figures are checked numbers, so these tables only look them up.
lookup='
function find(table, name) {
  if (!((table, name) in known)) {
    printf "no figure %s in %s\n", name, table > "/dev/stderr"
    broken = 1
    exit 1
  }
  return known[table, name]
}
function verdict(x, low, high) {
  return (low != "-" && x < low + 0) || (high != "-" && x > high + 0) ? "miss" : "pass"
}
FILENAME ~ /[.]fig$/ || FILENAME ~ /mismatch[.]txt$/ {
  table = FILENAME
  sub(/.*\//, "", table)
  sub(/[.][a-z]+$/, "", table)
  known[table, $1] = $2
  next
}
'

echo "ff review of the extracted cells: mos_ff, res_bcs, cap_bcs, $ff_vdd V, -40 C"
echo "inputs at VDD - 40 mV and VDD - 350 mV, bias cell on its own supply"
echo "$(wc -l < "$work/jobs.txt") ngspice runs, $workers at a time, and signoff sim's two, in $(( $(date +%s) - started )) s"
for cell in $cells; do
  echo "netlist build/extracted/$cell.spice of $(date -u -r "$extracted/$cell.spice" '+%Y-%m-%d %H:%M:%S') UTC"
done

echo
echo "Gate nets of the extracted netlists (fingers and total width)"
awk '{ n[$1 " " $3]++; w[$1 " " $3] += $4 }
     END { for (k in n) { split(k, f, " "); printf "%-6s %-4s %3d %8.2f um\n", f[1], f[2], n[k], w[k] } }' \
  "$work/fingers.txt" | sort

echo
awk -v vdd="$ff_vdd" "$lookup"'
  END {
    replica = find("ff", "replica_swing_mv")
    printf "replica_swing_mv = %.2f\n", replica
    printf "replica_error_mv = %.2f\n", replica - 400 * vdd
    n = split("tail_ua cml_buf_x1_voh_drop_mv cml_buf_x1_vol_drop_mv cml_buf_x1_swing_mv " \
              "cml_buf_x1_swing_greatest_mv cml_and2_x1_voh_drop_mv cml_and2_x1_vol_drop_mv " \
              "cml_and2_x1_swing_mv cml_and2_x1_swing_greatest_mv", name, " ")
    for (i = 1; i <= n; i++) printf "%s = %.2f\n", name[i], find("ff", name[i])
  }' "$work/logs/ff.fig" || fail "ff figures incomplete"
sort "$work/logs/ff.fig" | awk '$1 ~ /_headroom_mv$/ { printf "%s = %.2f\n", $1, $2 }'

#=== Mismatch statistics =======================================================
seed=1
while [ "$seed" -le "$samples" ]; do
  awk -v seed="$seed" '{ print seed, $1, $2 }' "$work/logs/sample_$seed.fig"
  seed=$((seed + 1))
done > "$work/samples.txt"

# mean and sample standard deviation of each figure over every sample
awk -v samples="$samples" '
  { n[$2]++; x[$2, n[$2]] = $3 }
  END {
    split("tail_ua replica_swing_mv cml_buf_x1_voh_drop_mv cml_buf_x1_swing_mv " \
          "cml_buf_x1_swing_greatest_mv cml_and2_x1_voh_drop_mv cml_and2_x1_swing_mv " \
          "cml_and2_x1_swing_greatest_mv", name, " ")
    for (i = 1; name[i] != ""; i++) {
      k = name[i]
      if (n[k] != samples) { printf "%s in %d of %d samples\n", k, n[k], samples > "/dev/stderr"; exit 1 }
      sum = 0
      for (j = 1; j <= n[k]; j++) sum += x[k, j]
      mean = sum / n[k]
      squares = 0
      for (j = 1; j <= n[k]; j++) squares += (x[k, j] - mean) ^ 2
      sigma = sqrt(squares / (n[k] - 1))
      print k "_mean", mean
      print k "_sigma", sigma
      print k "_minus_3sigma", mean - 3 * sigma
      print k "_plus_3sigma", mean + 3 * sigma
    }
  }' "$work/samples.txt" > "$work/mismatch.txt" || fail "mismatch figures incomplete"

echo
echo "Mismatch at ff: $samples samples, seeds 1 to $samples, bias cell and both cells varying"
awk '{ printf "%s = %.2f\n", $1, $2 }' "$work/mismatch.txt"

#=== Limits ====================================================================
# name table min max, "-" for an open side
cat > "$work/limits.txt" <<LIMITS
tail_ua                                     ff        $tail_min    $tail_max
cml_buf_x1_voh_drop_mv                      ff        -            $voh_max
cml_buf_x1_vol_drop_mv                      ff        $vol_min     -
cml_buf_x1_swing_mv                         ff        $swing_min   $swing_max
cml_buf_x1_swing_greatest_mv                ff        $swing_min   $swing_max
cml_and2_x1_voh_drop_mv                     ff        -            $voh_max
cml_and2_x1_vol_drop_mv                     ff        $vol_min     -
cml_and2_x1_swing_mv                        ff        $swing_min   $swing_max
cml_and2_x1_swing_greatest_mv               ff        $swing_min   $swing_max
tail_ua_minus_3sigma                        mismatch  $tail_min    -
tail_ua_plus_3sigma                         mismatch  -            $tail_max
cml_buf_x1_voh_drop_mv_plus_3sigma          mismatch  -            $voh_max
cml_buf_x1_swing_mv_minus_3sigma            mismatch  $swing_min   -
cml_buf_x1_swing_greatest_mv_plus_3sigma    mismatch  -            $swing_max
cml_and2_x1_voh_drop_mv_plus_3sigma         mismatch  -            $voh_max
cml_and2_x1_swing_mv_minus_3sigma           mismatch  $swing_min   -
cml_and2_x1_swing_greatest_mv_plus_3sigma   mismatch  -            $swing_max
LIMITS

echo
echo "Limits at ff, printed and not gating"
printf "%-42s %9s %12s %8s\n" figure value limit verdict
awk "$lookup"'
  {
    x = find($2, $1)
    limit = $3 == "-" ? "<= " $4 : $4 == "-" ? ">= " $3 : $3 " to " $4
    printf "%-42s %9.2f %12s %8s\n", $1, x, limit, verdict(x, $3, $4)
  }' "$work/logs/ff.fig" "$work/mismatch.txt" "$work/limits.txt" || fail "limits table incomplete"

#=== Headroom ==================================================================
# The and2's upper pair carries no current while B = 0, because the B_N side
# of the lower pair drains into Z, so its figure there is printed unjudged.
echo
echo "Headroom at ff: PSP103 vds less vdss, least over the on side's fingers (mV, limit >= $headroom_min)"
printf "%-12s %2s %2s %-6s %9s %8s\n" cell A B device headroom verdict
awk -v floor="$headroom_min" "$lookup"'
  function line(cell, a, b, device, v,   x) {
    x = find("ff", cell "_v" v "_" device "_headroom_mv")
    printf "%-12s %2s %2s %-6s %9.2f %8s\n", cell, a, b, device, x,
           device == "upper" && b == 0 ? "idle" : verdict(x, floor, "-")
  }
  END {
    for (v = 0; v < 2; v++) {
      line("cml_buf_x1", v, "-", "tail", v)
      line("cml_buf_x1", v, "-", "pair", v)
    }
    for (v = 0; v < 4; v++) {
      line("cml_and2_x1", v % 2, int(v / 2), "tail", v)
      line("cml_and2_x1", v % 2, int(v / 2), "lower", v)
      line("cml_and2_x1", v % 2, int(v / 2), "upper", v)
    }
  }' "$work/logs/ff.fig" || fail "headroom table incomplete"

#=== Cross-check table =========================================================
for corner in tt ss; do
  pick "$root/$check_out/spec/levels/$corner/run.log" \
       replica_swing_mv tail_ua \
       cml_buf_x1_voh_drop_mv cml_buf_x1_vol_drop_mv cml_buf_x1_swing_mv \
       cml_and2_x1_voh_drop_mv cml_and2_x1_vol_drop_mv cml_and2_x1_swing_mv \
       cml_and2_x1_swing_greatest_mv > "$work/levels_$corner.txt"
done

echo
echo "tt and ss: this bench against benches/levels.sp through signoff sim (agree within 1)"
printf "%-6s %-32s %10s %10s %8s %8s %8s\n" corner figure bench levels.sp diff netlist verdict
awk -v stale="$stale" "$lookup"'
  FILENAME ~ /levels_/ {
    corner = FILENAME
    sub(/.*levels_/, "", corner)
    sub(/[.]txt$/, "", corner)
    ours = find(corner, $1)
    needs = $1 ~ /^replica/ ? "cml_bias_x1" : $1 ~ /^cml_and2_x1/ ? "cml_bias_x1 cml_and2_x1" : "cml_bias_x1 cml_buf_x1"
    netlist = "same"
    n = split(stale, cell, " ")
    for (i = 1; i <= n; i++) if (index(" " needs " ", " " cell[i] " ")) netlist = "other"
    outcome = ours - $2 <= 1 && ours - $2 >= -1 ? "agree" : "differ"
    printf "%-6s %-32s %10.3f %10.3f %8.3f %8s %8s\n", corner, $1, ours, $2, ours - $2, netlist, outcome
    if (outcome != "agree") failed = 1
  }
  END { exit broken ? 1 : failed ? 2 : 0 }' "$work/logs/tt.fig" "$work/logs/ss.fig" \
  "$work/levels_tt.txt" "$work/levels_ss.txt" && agreed=yes || agreed=$?

# A netlist that differs from the layout's is reported, not failed: the review
# reads build/extracted as it stands.
if [ -n "$stale" ]; then
  echo "note: build/extracted differs from signoff's extraction of the layout for:$stale;" \
       "the figures above are those of build/extracted"
fi
case "$agreed" in
  yes) ;;
  2)
    [ -z "$stale" ] || fail "the cross-check differs, and build/extracted is not the layout's netlist for:$stale (run: signoff extract signoff/cml.toml$stale)"
    fail "the cross-check differs from levels.sp" ;;
  *) fail "cross-check table incomplete" ;;
esac
