#!/usr/bin/env bash
# InilockDivider test suite, as CI runs it
set -u
cd "$(dirname "$0")/.."
mkdir -p build

passed=0
failed=0
started=$(date +%s)

# known-answer decks of the measurement include, and checks of the benches, the reference and the map inputs
count() {
  local name=$1
  shift
  echo "== $name"
  "$@" | tee "build/$name.txt"
  local line
  line=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "build/$name.txt" | tail -n 1)
  if [ -z "$line" ]; then
    echo "$name printed no count"
    failed=$((failed + 1))
    return
  fi
  passed=$((passed + ${line%% passed*}))
  failed=$((failed + $(echo "$line" | sed 's/.*, \([0-9]*\) failed/\1/')))
}
count cases python3 tests/run_cases.py
count edges-checks python3 tests/check_edges.py
count between-checks python3 tests/check_between.py
count model-checks python3 tests/check_model_params.py
count stress-checks python3 tests/check_stress.py
count noise-checks python3 tests/check_noise.py
count reference-checks python3 tests/check_reference.py
count lock-map-checks python3 tests/check_lock_map.py
count sweeps-checks python3 tests/check_sweeps.py

# model testbench in Icarus
echo "== make model-test"
if make model-test; then
  passed=$((passed + 1))
else
  failed=$((failed + 1))
  echo "make model-test failed"
fi

# sign-off of one configuration, whole
judge() {
  local config=$1
  local log=$2
  echo "== signoff run $config $(date -u +%H:%M:%S)"
  local started
  started=$(date +%s)
  # Twice as many runs as cores: the divider's faults share the slots between them, so that with one
  # slot a core the coupling fault ran its four lock corners two at a time (370 s, against 230 s with
  # all four at once). Every ngspice run still has one thread.
  signoff run "$config" -j "$(( $(nproc) * 2 ))" | tee "$log"
  local verdict
  verdict=$(tail -n 1 "$log")
  echo "signoff took $(( $(date +%s) - started )) s"
  case "$verdict" in
    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) passed=$((passed + 1)) ;;
    *) failed=$((failed + 1)); echo "signoff did not end in PASS or OPEN: $verdict" ;;
  esac
}

# core and divider layouts
echo "== make layout"
if make layout; then
  passed=$((passed + 1))
else
  failed=$((failed + 1))
  echo "make layout failed"
fi

# every configuration in signoff/, whole: the drawn core, the drawn divider and the divider's rows
for config in signoff/*.toml; do
  case "$config" in *.limits.toml) continue ;; esac
  judge "$config" "build/signoff_$(basename "$config" .toml).txt"
done

# open items
echo "== signoff/pending"
grep -v '^\s*\(#\|$\)' signoff/pending

echo "CI wall time $(( $(date +%s) - started )) s"
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
