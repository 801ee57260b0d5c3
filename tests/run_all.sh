#!/usr/bin/env bash
# InilockDivider test suite, as CI runs it
set -u
cd "$(dirname "$0")/.."
mkdir -p build

passed=0
failed=0
started=$(date +%s)

# known-answer decks of the measurement include, and checks of the edges and between benches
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

# sign-off, whole
echo "== signoff run $(date -u +%H:%M:%S)"
signoff_started=$(date +%s)
signoff run signoff/ilfd.toml -j "$(nproc)" | tee build/signoff.txt
verdict=$(tail -n 1 build/signoff.txt)
echo "signoff took $(( $(date +%s) - signoff_started )) s"
case "$verdict" in
  "SIGNOFF PASS"*|"SIGNOFF OPEN"*) passed=$((passed + 1)) ;;
  *) failed=$((failed + 1)); echo "signoff did not end in PASS or OPEN: $verdict" ;;
esac

# open items
echo "== signoff/pending"
grep -v '^\s*\(#\|$\)' signoff/pending

echo "CI wall time $(( $(date +%s) - started )) s"
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
