#!/usr/bin/env python3
"""Known-answer checks of the datasheet's sweep reader and of the absolute maximum amplitude."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import sweeps  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def check(name, action):
    try:
        problem = action()
    except sweeps.Missing as error:
        problem = f"stopped: {error}"
    print(f"{'pass' if not problem else 'FAIL'}  {name}{': ' + problem if problem else ''}", flush=True)
    return not problem


def refuses(action):
    def wrapped():
        try:
            action()
        except sweeps.Missing:
            return None
        return "it gave an answer where it should have stopped"
    return wrapped


def equal(found, expected):
    return None if found == expected else f"gave {found}, not {expected}"


# (amplitude in Vpp, largest device voltage, locked), as the stress bench at ff_cold might give them
RISING = [(0.4, 1.89, True), (0.6, 1.89, True), (0.8, 1.91, True), (0.9, 1.97, True), (1.0, 2.05, True)]


def main():
    drive = CASES / "sweeps_drive"
    results = [
        check("number with a suffix", lambda: equal(sweeps.number("16u"), 16e-6)),
        check("number in exponent form", lambda: equal(sweeps.number("2e-5"), 2e-5)),
        check("garbled number", refuses(lambda: sweeps.number("16uA"))),
        # signoff appends its value after the deck's own default, so the last one counts
        check("swept value is the last one", lambda: equal(sweeps.swept_value(".param x=0.4\n.param x=0.8\n", "x", "deck"), 0.8)),
        check("deck without the parameter", refuses(lambda: sweeps.swept_value(".param y=0.4\n", "x", "deck"))),
        check("runs of a case folder", lambda: equal(
            {corner: sorted(values) for corner, values in sweeps.runs(drive, "drive", "drive_vpp", ("power_mw",)).items()},
            {"tt": [0.8], "ss_hot": [0.15]})),
        check("power of the tt run", lambda: equal(
            sweeps.runs(drive, "drive", "drive_vpp", ("power_mw",))["tt"][0.8]["power_mw"], 2.1713)),
        check("start-up against the bias of a case folder", lambda: equal(
            {value: figures["t90_ns"] for value, figures in sweeps.runs(CASES / "sweeps_startup", "startup", "ibias_source", ("t90_ns",))["ss_hot"].items()},
            {16e-6: 22.53, 24e-6: 19.87})),
        check("figure that a log lacks", refuses(lambda: sweeps.runs(drive, "drive", "drive_vpp", ("duty_pct",)))),
        check("missing run folder", refuses(lambda: sweeps.runs(CASES / "no_such_folder", "drive", "drive_vpp", ("power_mw",)))),
        # the rating is the last amplitude below the first crossing, whichever order the runs come in
        check("rating, rising order", lambda: equal(sweeps.rating(RISING), (0.8, 0.9))),
        check("rating, falling order", lambda: equal(sweeps.rating(list(reversed(RISING))), (0.8, 0.9))),
        # a run that does not lock ends the rating as a crossing does
        check("rating, unlocked run", lambda: equal(sweeps.rating([(0.4, 1.5, True), (0.6, 1.6, False), (0.8, 1.7, True)]), (0.4, 0.6))),
        # a pass above a crossing does not lift the rating
        check("rating, pass above a crossing", lambda: equal(sweeps.rating([(0.9, 1.9, True), (0.4, 1.5, True), (0.6, 1.96, True)]), (0.4, 0.6))),
        check("rating, nothing crosses", lambda: equal(sweeps.rating([(0.6, 1.9, True), (0.4, 1.5, True)]), (0.6, None))),
        check("rating, the lowest fails", refuses(lambda: sweeps.rating([(0.4, 1.96, True), (0.6, 2.0, True)]))),
        check("rating, no runs", refuses(lambda: sweeps.rating([]))),
        check("rating, two runs at one amplitude", refuses(lambda: sweeps.rating([(0.4, 1.5, True), (0.4, 1.6, True)]))),
    ]
    passed = sum(results)
    print(f"{passed} passed, {len(results) - passed} failed")
    return 0 if passed == len(results) else 1


if __name__ == "__main__":
    sys.exit(main())
