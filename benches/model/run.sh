#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh  the model bench: fit at one corner, then model and transistors through
#         the same load steps
# ------------------------------------------------------------------------------
# Called by signoff from the project's root with SIGNOFF_DIR, SIGNOFF_HEADER,
# SIGNOFF_NETLIST, SIGNOFF_CORNER, SIGNOFF_VDD and SIGNOFF_TEMP set. Three
# ngspice runs, one after another: the block simulations (blocks.sp) and the
# transistor load step at +10 mA and at -10 mA (benches/loadstep.sp made
# runnable by model/fit.py step); then two runs of the model in Icarus.
# Prints only the figures as "name = number"; everything else goes to stderr
# or to logs in SIGNOFF_DIR. Exits non-zero when any step fails.
set -euo pipefail

for name in SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP; do
  if [ -z "${!name:-}" ]; then
    echo "model bench: $name is not set" >&2
    exit 1
  fi
done
root=$(pwd)
work=$SIGNOFF_DIR
python=${PYTHON:-python3}
step_at=40e-6     # model_step.sv's edge, s
run_end=60e-6     # and its end

fail() {
  echo "model bench: $*" >&2
  exit 1
}

# ngspice in $work on a deck there; its log must hold no error line
spice() {
  local deck=$1
  (cd "$work" && ngspice -b "$deck" > "${deck%.sp}.log" 2>&1) \
    || fail "ngspice failed on $deck; see $work/${deck%.sp}.log"
  if grep -Eq '^(Error|error)|[Ff]ailed!|no such vector|is not available|Timestep too small' \
      "$work/${deck%.sp}.log"; then
    grep -E '^(Error|error)|[Ff]ailed!|no such vector|is not available|Timestep too small' \
      "$work/${deck%.sp}.log" | head -n 3 >&2
    fail "errors in $work/${deck%.sp}.log"
  fi
}

# the corner's models and cells, and the macro's top with its inner nets as ports
printf '* the corner from signoff: models, then the listed cells; the trim lines at code 0\n.include %s\n.include %s\n.include %s\n' \
  "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" "$root/benches/trim_lines.inc" > "$work/corner.spice"
"$python" model/fit.py ports ip/ldo_top.spice "$work/ldo_top_ports.spice"
cp benches/model/blocks.sp "$work/blocks.sp"
rm -f "$work"/op.txt "$work"/ac_*.txt "$work"/sweeps.txt "$work"/pgramp.txt "$work"/pgstep.txt "$work"/wake.txt

# 1. block simulations and the fit
spice blocks.sp
"$python" model/fit.py params "$work" "$work/ldo_model_params.svh" "$SIGNOFF_TEMP" \
  "$SIGNOFF_CORNER" benches/loadstep.sp || fail "the fit failed"

# 2. at tt the committed parameters must be this fit's: a figure of its own
#    (row model_parameters_committed), so that the step figures still come
#    when they differ, as they do under a planted circuit fault
if [ "$SIGNOFF_CORNER" = tt ]; then
  status=0
  "$python" model/fit.py compare "$work/ldo_model_params.svh" model/ldo_model_params.svh || status=$?
  case $status in
    0) params_differ=0 ;;
    3) params_differ=1
       echo "model bench: model/ldo_model_params.svh differs from this fit at tt (make model-params)" >&2 ;;
    *) fail "the committed parameters could not be compared with this fit" ;;
  esac
fi

# 3. the model through both steps, with this corner's parameters
iverilog -g2012 -Wall -I "$work" -o "$work/model_step.vvp" \
  rtl/ldo_seq.sv model/ldo_model.sv benches/model/model_step.sv \
  > "$work/iverilog.log" 2>&1 || { cat "$work/iverilog.log" >&2; fail "the model did not compile"; }
for sign in source sink; do
  istep=0.01
  [ "$sign" = sink ] && istep=-0.01
  rm -f "$work/model_$sign.txt"
  vvp -N "$work/model_step.vvp" +istep=$istep +trace="$work/model_$sign.txt" \
    > "$work/model_$sign.log" 2>&1 || { tail -n 3 "$work/model_$sign.log" >&2; fail "the model's $sign step failed"; }
done

# 4. the transistors through both steps
for sign in source sink; do
  istep=10m
  [ "$sign" = sink ] && istep=-10m
  "$python" model/fit.py step benches/loadstep.sp "$work/tran_$sign.sp" "$SIGNOFF_VDD" $istep
  spice "tran_$sign.sp"
done

# 5. the figures
"$python" model/measure.py figures "$work/model_source.txt" "$work/model_sink.txt" \
  "$work/tran_source.log" "$work/tran_sink.log" $step_at $run_end || fail "a figure is missing"
if [ "$SIGNOFF_CORNER" = tt ]; then
  echo "committed_params_differ = $params_differ"
fi
