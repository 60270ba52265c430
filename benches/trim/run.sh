#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh  the trim search: output level and power-good trips on one sample
# ------------------------------------------------------------------------------
# Called by signoff from the project's root, once for each corner and sample,
# with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and
# SIGNOFF_TEMP set. Two ngspice runs on the whole macro, each finding its
# codes at 27 C and 1.8 V on the corner's process and judging them at the
# corner itself: vout.sp regulating, pg.sp with the pass devices clamped off
# and VOUT forced, as a tester does in the sequencer's test state. Prints the
# figures as "name = number"; exits non-zero when a run fails, a figure is
# missing, or the divider's taps cannot be found.
set -euo pipefail

for name in SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP; do
  if [ -z "${!name:-}" ]; then
    echo "trim bench: $name is not set" >&2
    exit 1
  fi
done
root=$(pwd)
work=$SIGNOFF_DIR

fail() {
  echo "trim bench: $*" >&2
  exit 1
}
[ -f "$SIGNOFF_NETLIST" ] || fail "no netlist at $SIGNOFF_NETLIST"

# The divider's taps by their names in the netlist that signoff gives: in an
# extraction the netlist is flat and a path x1/n is the net x1_n; in the
# schematic the taps sit inside ldo_ladder's instance XLAD.
#   ldo_top extracted:  xtop.xpass_xlad_vt5
#   ldo_pass extracted: xtop.xpass.xlad_vt5
#   schematic:          xtop.xpass.xlad.vt5
if grep -Eqi '^\.subckt +ldo_top ' "$SIGNOFF_NETLIST"; then
  grep -Eqi '(^| )xpass_xlad_vt63( |$)' "$SIGNOFF_NETLIST" \
    || fail "ldo_top's netlist has no net xpass_xlad_vt63, the divider's tap VT63"
  taps="xtop.xpass_xlad_"
elif grep -Eqi '^\.subckt +ldo_ladder ' "$SIGNOFF_NETLIST"; then
  taps="xtop.xpass.xlad."
elif grep -Eqi '^\.subckt +ldo_pass ' "$SIGNOFF_NETLIST"; then
  grep -Eqi '(^| )xlad_vt63( |$)' "$SIGNOFF_NETLIST" \
    || fail "ldo_pass's netlist has no net xlad_vt63, the divider's tap VT63"
  taps="xtop.xpass.xlad_"
else
  fail "neither ldo_top nor ldo_pass is in $SIGNOFF_NETLIST"
fi

# the corner's models and cells, the macro's top (where signoff gives only its
# blocks) and the bench drive of the trim lines; the corner's supply and
# temperature as parameters for the judge
{
  echo "* the corner from signoff, the macro's top, the trim lines"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  grep -Eqi '^\.subckt +ldo_top ' "$SIGNOFF_NETLIST" || echo ".include $root/ip/ldo_top.spice"
  echo ".include $root/benches/trim_lines.inc"
  echo ".csparam corner_vdd=$SIGNOFF_VDD"
  echo ".csparam corner_temp=$SIGNOFF_TEMP"
} > "$work/corner.spice"

# ngspice on a deck of benches/trim, its tap paths filled in; its log must
# hold no error line, and every figure that it prints
figures=""
for deck in vout pg; do
  sed -e "s/@TAPS@/$taps/g" \
    "benches/trim/$deck.sp" > "$work/$deck.sp"
  (cd "$work" && ngspice -b "$deck.sp" > "$deck.log" 2>&1) \
    || fail "ngspice failed on $deck.sp; see $work/$deck.log"
  if grep -Eq '^(Error|error)|[Ff]ailed!|no such vector|is not available|Timestep too small|not found' \
      "$work/$deck.log"; then
    grep -E '^(Error|error)|[Ff]ailed!|no such vector|is not available|Timestep too small|not found' \
      "$work/$deck.log" | head -n 3 >&2
    fail "errors in $work/$deck.log"
  fi
  figures+=$(grep -E '^[a-z_]+ += +[-+0-9.eE]+$' "$work/$deck.log" || true)$'\n'
done

for name in trim_code untrimmed_centre_mv untrimmed_error_mv trimmed_error_mv trimmed_span_mv \
            uv_code ov_code uv_trip_pct ov_trip_pct trimmed_uv_trip_pct trimmed_ov_trip_pct; do
  line=$(grep -E "^$name += " <<< "$figures" | tail -n 1)
  [ -n "$line" ] || fail "no figure $name in the logs"
  echo "$line"
done
