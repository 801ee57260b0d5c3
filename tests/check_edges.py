#!/usr/bin/env python3
"""Known-answer checks of the edges bench's bisection, with a stand-in for ngspice."""

import contextlib
import io
import os
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import edges  # noqa: E402


def window(low, high):
    """A stand-in simulator that locks between low and high, in Hz."""

    def simulate(folder, label, frequency, vpp, code):
        drift = 0.001 if low <= frequency <= high else 500.0
        return drift, f"trim_code = 3\ntrim_f0_ghz = 1.6\ntrim_residual_pct = 0\ntrim_amplitude_mv = 280\nedge_drift_deg = {drift}\n"

    return simulate


def run(simulate):
    """The figures that main() prints, as {name: value}."""
    edges.simulate = simulate
    printed = io.StringIO()
    with tempfile.TemporaryDirectory() as folder, contextlib.redirect_stdout(printed):
        os.environ["SIGNOFF_DIR"] = folder
        edges.main()
    figures = {}
    for line in printed.getvalue().splitlines():
        name, equals, number = line.partition(" = ")
        if equals:
            figures[name.strip()] = float(number)
    return figures


def check_window(low, high):
    figures = run(window(low, high))
    problems = []
    for name, edge in (("low_ghz", low), ("high_ghz", high)):
        found = figures.get(name, float("nan")) * 1e9
        # The bench keeps the last locked frequency, which is inside the window by less than 2 MHz.
        if not abs(found - edge) <= edges.RESOLUTION_HZ:
            problems.append(f"{name} {found / 1e9:.6g} GHz, expected within 2 MHz of {edge / 1e9:.6g}")
    wanted = 100 * (high - low) / edges.CENTRE_HZ
    if not abs(figures.get("range_pct", float("nan")) - wanted) <= 100 * 2 * edges.RESOLUTION_HZ / edges.CENTRE_HZ:
        problems.append(f"range_pct {figures.get('range_pct')}, expected {wanted:.4g}")
    return problems


def check_dead_centre():
    figures = run(window(3.30e9, 3.40e9))
    return [] if figures.get("range_pct") == 0 and "low_ghz" not in figures else [f"a centre with no lock printed {figures}"]


def check_failed_simulation():
    def broken(folder, label, frequency, vpp, code):
        raise edges.SimulationFailed("ngspice failed in a stand-in run")

    try:
        run(broken)
    except edges.SimulationFailed:
        return []
    return ["a failed simulation did not stop the bench"]


def check_garbled_output():
    try:
        edges.value("edge_drift_deg = \nrange of nothing\n", "edge_drift_deg")
    except edges.SimulationFailed:
        return []
    return ["a garbled figure was read as a number"]


CHECKS = {
    "edges_symmetric": lambda: check_window(3.05e9, 3.35e9),
    "edges_skewed_high": lambda: check_window(3.13e9, 3.41e9),
    "edges_skewed_low": lambda: check_window(2.71e9, 3.26e9),
    "edges_dead_centre": check_dead_centre,
    "edges_failed_simulation": check_failed_simulation,
    "edges_garbled_output": check_garbled_output,
}


def main():
    passed = failed = 0
    for name, check in CHECKS.items():
        problems = check()
        if problems:
            failed += 1
            print(f"FAIL  {name}: {'; '.join(problems)}", flush=True)
        else:
            passed += 1
            print(f"pass  {name}", flush=True)
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
