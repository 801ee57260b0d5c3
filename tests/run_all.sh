#!/usr/bin/env bash
# InilockDivider test suite, as CI runs it
set -u
cd "$(dirname "$0")/.."
mkdir -p build

passed=0
failed=0
started=$(date +%s)

# known-answer decks of the measurement include
echo "== known-answer decks"
if python3 tests/run_cases.py | tee build/cases.txt; then :; fi
read -r case_passed case_failed < <(sed -n 's/^\([0-9]*\) passed, \([0-9]*\) failed$/\1 \2/p' build/cases.txt | tail -n 1)
if [ -z "${case_passed:-}" ]; then
  echo "the known-answer decks printed no count"
  case_passed=0
  case_failed=1
fi
passed=$((passed + case_passed))
failed=$((failed + case_failed))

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
