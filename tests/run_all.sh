#!/usr/bin/env bash
# InilockDivider test suite, as CI runs it
set -u
cd "$(dirname "$0")/.."
mkdir -p build

passed=0
failed=0
started=$(date +%s)

# one checker's run, counted from its closing line of passes and failures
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

# sign-off of one configuration, whole, from the log of its finished run
judge() {
  local config=$1
  local name
  name=$(basename "$config" .toml)
  local log="build/signoff_$name.txt"
  echo "== signoff run $config"
  cat "$log"
  local verdict
  verdict=$(tail -n 1 "$log")
  echo "signoff took $(cat "build/signoff_$name.seconds" 2>/dev/null || echo '(no time)') s"
  case "$verdict" in
    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) passed=$((passed + 1)) ;;
    *) failed=$((failed + 1)); echo "signoff did not end in PASS or OPEN: $verdict" ;;
  esac
}

# core and divider layouts, which every configuration reads
echo "== make layout"
if make layout; then
  passed=$((passed + 1))
else
  failed=$((failed + 1))
  echo "make layout failed"
fi

# Every configuration in signoff/ runs whole, each in the background from here, so that the checks below
# and the short configurations share the cores with the divider's rows, whose edges bench runs alone at
# the end with cores to spare. Twice as many runs as cores for each: the divider's faults share the slots
# between them, so that with one slot a core the coupling fault ran its four lock corners two at a time
# (370 s, against 230 s with all four at once). Every ngspice run still has one thread.
configs=()
pids=()
for config in signoff/*.toml; do
  case "$config" in *.limits.toml) continue ;; esac
  name=$(basename "$config" .toml)
  configs+=("$config")
  rm -f "build/signoff_$name.txt" "build/signoff_$name.seconds"
  echo "== signoff run $config started $(date -u +%H:%M:%S)"
  (
    begun=$(date +%s)
    signoff run "$config" -j "$(( $(nproc) * 2 ))" >"build/signoff_$name.txt" 2>&1
    echo "$(( $(date +%s) - begun ))" >"build/signoff_$name.seconds"
  ) &
  pids+=("$!")
done

# known-answer decks of the measurement include, and checks of the benches, the reference and the map inputs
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

# each configuration's log, judged by its verdict line alone
for index in "${!configs[@]}"; do
  wait "${pids[$index]}"
  judge "${configs[$index]}"
done

# open items
echo "== signoff/pending"
grep -v '^\s*\(#\|$\)' signoff/pending

echo "CI wall time $(( $(date +%s) - started )) s"
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
