#!/usr/bin/env bash
# usage: benches/logic_sim.sh bench|harmonic|reset
set -euo pipefail
cd "$(dirname "$0")/.."

out=${SIGNOFF_DIR:-build/logic/${1:-}}
mkdir -p "$out"
model_sources=()

compile() {
  local folder=$1 top=$2
  shift 2
  mkdir -p "$folder"
  if ! iverilog -g2012 -Wall -o "$folder/$top.vvp" -s "$top" "$@" rtl/*.sv \
      "${model_sources[@]}" "tests/logic/$top.sv" > "$folder/compile.log" 2>&1; then
    cat "$folder/compile.log" >&2
    echo "compile failed in $folder" >&2
    exit 1
  fi
}

# The testbenches stop themselves at a limit of logic cycles or reference periods, so vvp needs
# no time-out here. A run that ends without its summary lines fails the bench.
simulate() {
  local log=$1
  shift
  if ! vvp -n "$@" > "$log" 2>&1; then
    cat "$log" >&2
    echo "vvp failed: $log" >&2
    exit 1
  fi
  if grep -q -E '^(FATAL|ERROR|Error|VVP ERROR)|^%[a-z/]+ error|: error:' "$log"; then
    cat "$log" >&2
    echo "the simulation reported an error: $log" >&2
    exit 1
  fi
}

figure() {
  local name=$1 log=$2
  local line
  line=$(grep -E "^$name = [0-9]+$" "$log" | tail -n 1) || true
  [ -n "$line" ] || { echo "no line '$name = N' in $log" >&2; exit 1; }
  echo "${line##* = }"
}

if [ "${1:-}" = reset ]; then
  compile "$out" logic_reset_tb
  simulate "$out/sim.log" "$out/logic_reset_tb.vvp"
  grep -v -E '^tests/.*\$finish' "$out/sim.log"
  figure unknown_outputs "$out/sim.log" > /dev/null
  exit 0
fi
[ "${1:-}" = bench ] || [ "${1:-}" = harmonic ] || { echo "usage: $0 bench|harmonic|reset" >&2; exit 2; }

[ -f model/files.f ] || { echo "model/files.f is missing" >&2; exit 1; }
mapfile -t model_sources < <(grep -v -E '^\s*(#|$)' model/files.f)

# band tables, stage delay at Vc = 0.9 V in bands 0 to 7 (ps)
nominal="170 192.9 215.7 238.6 261.4 284.3 307.1 330"
tt_like="199 212 225 240 256 272 290 308"
fast="136 150 165 182 200 222 255 280"
band7="120 135 150 165 180 195 208 222"
band4_385="236 267 301 341 385 435 491 555"
presets_205_255="130 150 170 205 255 290 330 370"
top_short="120 130 140 150 160 171 182 192.7"
harmonic="150 170 190 218 252 290 330 370"
sweep_low="100 120 144 163.5 183 200 233.5 237.5"
sweep_mid="241.5 255 300 325 350 380 400 425"
sweep_high="450 465 494.5 518.5 529 550 600 650"

total=0
failures=0
cal_fail_flagged=
declare -A built

# run LABEL CASE TABLE SLOPE TAP_DUTY STEP [plusargs]
run() {
  local label=$1 name=$2 table=$3 slope=$4 duty=$5 step=$6
  shift 6
  local key params=() index=0 value
  for value in $table; do
    params+=("-Plogic_tb.BAND${index}_PS=$value")
    index=$((index + 1))
  done
  [ "$index" -eq 8 ] || { echo "band table of $label has $index entries" >&2; exit 1; }
  params+=("-Plogic_tb.SLOPE_PS_PER_V=$slope" "-Plogic_tb.TAP_DUTY_PS=$duty"
           "-Plogic_tb.STEP_PS=$step")
  key=$(echo "$table $slope $duty $step" | tr ' .-' '_pm')
  if [ -z "${built[$key]:-}" ]; then
    compile "$out/build_$key" logic_tb "${params[@]}"
    built[$key]=1
  fi
  simulate "$out/$label.log" "$out/build_$key/logic_tb.vvp" "+case=$name" "+label=$label" "$@"
  grep -E '^(PASS|FAIL) |_ns = |^decode_words_' "$out/$label.log" || true
  total=$((total + $(figure case_checks "$out/$label.log")))
  failures=$((failures + $(figure case_failures "$out/$label.log")))
  if [ "$name" = cant ]; then
    cal_fail_flagged=$(figure cal_fail_flagged "$out/$label.log")
  fi
}

# every run steps the model's filter, bias pole and Vc monitor at 25 ps, as the model bench
# does; their time constants are 1.5 ns and more
harmonic_starts() {
  run toward_2t        harmonic       "$harmonic"         -60 0 25 +start_band=2 +expect_band=3
  run toward_4t        harmonic       "$harmonic"         -60 0 25 +start_band=5 +expect_band=4
}

# the starts toward 2T and 4T alone, for the harmonic fault
if [ "$1" = harmonic ]; then
  harmonic_starts
  echo "checks = $total"
  echo "failures = $failures"
  exit 0
fi

run nominal          lock           "$nominal"          -60 0 25 +expect_band=3
run tt_like          lock           "$tt_like"          -60 0 25 +expect_band=3
run fast             lock           "$fast"             -60 0 25 +expect_band=5
run band4_385        lock           "$band4_385"        -60 0 25 +expect_band=0
run presets_205_255  lock           "$presets_205_255"  -50 0 25 +expect_band=4
run top_band_short   cant           "$top_short"        -60 0 25
harmonic_starts
run flipped_bits     flip           "$nominal"          -60 0 25
run reject_counter   reject_counter "$nominal"          -60 0 25
run lor_return       lor            "$nominal"          -60 0 25
run lor_in_search    lor_search     "$nominal"          -60 0 25
run registers        registers      "$nominal"          -60 0 25
run reset_codes      reset_codes    "$band7"            -60 0 25
run gate_first       gate_first     "$band7"            -60 0 25
run decode           decode         "$nominal"          -60 0 25
for table in sweep_low sweep_mid sweep_high; do
  for duty in -50 0 50; do
    run "${table}_$duty" sweep "${!table}" -60 "$duty" 25
  done
done
run codes            codes          "$nominal"          -60 0 25 +run_periods=200000

[ -n "$cal_fail_flagged" ] || { echo "the can't-calibrate case gave no figure" >&2; exit 1; }
echo "checks = $total"
echo "failures = $failures"
echo "cal_fail_flagged = $cal_fail_flagged"
