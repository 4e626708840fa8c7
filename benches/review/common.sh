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
  value=$(awk -v name="$2" '$1 == name && $2 == "=" { print $3 }' "$1")
  case "$value" in
    ""|*[!0-9eE.+-]*) fail "figure $2 missing in $(basename "$1")" ;;
  esac
  echo "$value"
}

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
