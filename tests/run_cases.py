#!/usr/bin/env python3
"""Run the known-answer decks of the measurement include."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
WORK = ROOT / "build" / "tests"
EXPECT = re.compile(r"^\* expect (\w+) (=|>=|<=) (\S+)(?: within (\S+)%)?\s*$")
VALUE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted|no such vector|^Warning from checkvalid")


def listed_misses():
    """Cases that signoff/pending lists as known misses, under keys case/NAME."""
    pending = ROOT / "signoff" / "pending"
    rows = [line.split(None, 1) for line in pending.read_text().splitlines() if line.strip() and not line.startswith("#")]
    return {row[0].removeprefix("case/") for row in rows if row[0].startswith("case/")}


def judge(name, text, expectations):
    """A list of what went wrong; empty when every expectation holds."""
    problems = [f"ngspice: {line.strip()}" for line in text.splitlines() if ERROR.search(line)]
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            try:
                values[match[1].lower()] = float(match[2])
            except ValueError:
                problems.append(f"{match[1]} is not a number: {match[2]}")
    if not expectations:
        problems.append("the deck states no expectation")
    for quantity, relation, wanted, tolerance in expectations:
        if quantity.lower() not in values:
            problems.append(f"{quantity} was not printed")
            continue
        got, bar = values[quantity.lower()], float(wanted)
        if relation == "=":
            held = abs(got - bar) <= float(tolerance or 0) / 100 * abs(bar)
        elif relation == ">=":
            held = got >= bar
        else:
            held = got <= bar
        if not held:
            problems.append(f"{quantity} = {got:.6g}, expected {relation} {wanted}" + f" within {tolerance}%" * bool(tolerance))
    return problems


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not kit.is_file():
        print(f"cannot run: no model library at {kit}")
        return 1
    (WORK / "kit_tt.spice").write_text(f".lib {kit} tt\n.temp 27\n")
    (WORK / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(WORK))
    misses = listed_misses()
    passed, failed, missed = 0, 0, []
    decks = sorted(CASES.glob("*.sp"))
    if not decks:
        print("cannot run: no decks in tests/cases")
        return 1
    for deck in decks:
        expectations = [match.groups() for match in map(EXPECT.match, deck.read_text().splitlines()) if match]
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=CASES, env=environment, capture_output=True, text=True, timeout=600)
        text = done.stdout + done.stderr
        (WORK / f"{deck.stem}.log").write_text(text)
        if "* expect failure" in deck.read_text().splitlines():
            # A deck that must not measure passes only when ngspice stops on it.
            stopped = done.returncode != 0 or any(ERROR.search(line) for line in text.splitlines())
            problems = [] if stopped else ["ngspice measured a deck that has no output node"]
        else:
            problems = judge(deck.stem, text, expectations)
            if done.returncode != 0:
                problems.append(f"ngspice exited with {done.returncode}")
        if not problems and deck.stem in misses:
            # a row under which nothing fails must leave the open items
            failed += 1
            print(f"FAIL  {deck.stem}: passes, but signoff/pending still lists it as a known miss", flush=True)
        elif not problems:
            passed += 1
            print(f"pass  {deck.stem}", flush=True)
        elif deck.stem in misses:
            missed.append(deck.stem)
            print(f"miss  {deck.stem} (listed in signoff/pending): {'; '.join(problems)}", flush=True)
        else:
            failed += 1
            print(f"FAIL  {deck.stem}: {'; '.join(problems)}", flush=True)
    if missed:
        print(f"{len(missed)} listed misses: {', '.join(missed)}")
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
