#!/usr/bin/env python3
"""Lock-in map input checks"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "doc"))
import checklist  # noqa: E402
import lock_map  # noqa: E402
import plot_datasheet  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def text(name):
    return (CASES / name).read_text()


def check_trim():
    """Nearest 1.60 GHz from below at tt and from above at ff_cold, in either print order."""
    problems = []
    for name, expected in (("bank_tt.log", 3), ("bank_tt_reversed.log", 3), ("bank_ff_cold.log", 7)):
        code = lock_map.trimmed_code(text(name))
        if code != expected:
            problems.append(f"{name} gave code {code}, expected {expected}")
    f0 = lock_map.bank_codes(text("bank_tt_reversed.log"))
    if f0 is None or (f0[0], f0[7]) != (1.68807, 1.50155):
        problems.append(f"reversed log read as {f0}")
    return problems


def check_bad_bank():
    problems = []
    for name in ("bank_missing_code.log", "bank_repeated_code.log", "bank_garbled.log"):
        if lock_map.trimmed_code(text(name)) is not None:
            problems.append(f"{name} gave a code")
    return problems


def check_map_table():
    edges, code = plot_datasheet.model_map(CASES / "lock_map_tt.csv")
    problems = [] if code == 3 and len(edges) == 11 else [f"read code {code} and {len(edges)} rows"]
    vpp, low, high = edges[-1]
    if (vpp, round(low, 4), round(high, 4)) != (400.0, 3.0422, 3.3641):
        problems.append(f"400 mVpp row read as {edges[-1]}")
    for name in ("lock_map_mixed_codes.csv", "lock_map_absent.csv"):
        try:
            plot_datasheet.model_map(CASES / name)
            problems.append(f"{name} was read")
        except plot_datasheet.Missing:
            pass
    return problems


def check_edges_run():
    found = plot_datasheet.edges_runs([CASES / "edges_run_tt_400.log"])
    expected = {"tt": [(400.0, 3.036, 3.358, 3)]}
    problems = [] if found == expected else [f"read {found}"]
    try:
        plot_datasheet.edges_runs([CASES / "bank_tt.log"])
        problems.append("a bank log was read as an edges run")
    except plot_datasheet.Missing:
        pass
    return problems


CHECKS = {
    "trimmed code from a bank run": check_trim,
    "missing, repeated or garbled code fails": check_bad_bank,
    "model map table": check_map_table,
    "edges run header and edges": check_edges_run,
}


if __name__ == "__main__":
    sys.exit(checklist.run(CHECKS))
