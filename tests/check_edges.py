#!/usr/bin/env python3
"""Known-answer checks of the edges bench's bisection, with a stand-in for ngspice."""

import contextlib
import io
import os
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "bench"))
import edges  # noqa: E402

SIMULATE_WITH_NGSPICE = edges.simulate


TRIM = {"trim_code": 3, "trim_f0_ghz": 1.6, "trim_residual_pct": 0, "trim_amplitude_mv": 280, "trim_step_pct": 2}


def window(low, high, islands=(), labels=None, **trim):
    """A stand-in simulator that locks between low and high, in Hz, and inside any (low, high) island,
    after a trim of the given figures. Each run's label is added to labels when given."""
    figures = dict(TRIM, **trim)
    if figures["trim_residual_pct"] is not None:
        figures["trim_f0_ghz"] = 1.6 * (1 + figures["trim_residual_pct"] / 100)
    lines = "".join(f"{name} = {number}\n" for name, number in figures.items() if number is not None)

    def simulate(folder, label, frequency, vpp, code):
        if labels is not None:
            labels.append(label)
        inside = any(start <= frequency <= stop for start, stop in ((low, high), *islands))
        drift = 0.001 if inside else 500.0
        return drift, f"{lines}edge_drift_deg = {drift}\nedge_pin_mvpp = 401.2\nedge_pin_reruns = 0\n"

    return simulate


def run(simulate, vpp=0.4):
    """The figures that main() prints, as {name: value}."""
    edges.simulate = simulate
    # The model's part runs ngspice and Icarus, and has its own checks in check_model_params.py.
    edges.model_runs = lambda folder, pool, vpp, code: (None, None, None)
    edges.compare_model = lambda *arguments: None
    printed = io.StringIO()
    with tempfile.TemporaryDirectory() as folder, contextlib.redirect_stdout(printed):
        os.environ["SIGNOFF_DIR"] = folder
        os.environ["SIGNOFF_EDGE_VPP"] = str(vpp)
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


def check_edges(low, high, wanted_low, wanted_high, islands=(), most_steps=None):
    """Edges found against their known values, and the serial steps that each side took."""
    labels = []
    figures = run(window(low, high, islands, labels))
    problems = []
    for name, wanted in (("low_ghz", wanted_low), ("high_ghz", wanted_high)):
        found = figures.get(name, float("nan")) * 1e9
        if wanted is None:
            if name in figures:
                problems.append(f"{name} {found / 1e9:.6g} GHz printed for an edge past the widest bracket")
            continue
        # the last locked frequency lies inside the window, by less than the resolution
        inward = (found - wanted) * (1 if name == "low_ghz" else -1)
        if not 0 <= inward <= edges.RESOLUTION_HZ:
            problems.append(f"{name} {found / 1e9:.6g} GHz, expected within 2 MHz inside {wanted / 1e9:.6g}")
    if most_steps is not None:
        for side in ("low", "high"):
            steps = {label.split("_")[1] for label in labels if label.startswith(f"{side}_step")}
            if len(steps) > most_steps:
                problems.append(f"the {side} edge took {len(steps)} serial steps, expected at most {most_steps}")
    return problems


def check_narrow(tried, results, wanted, confirmed=False):
    """One step's new bracket from a known set of results, on the low side (points falling)."""
    outside = tried[-1] if not confirmed else tried[-1] - (tried[0] - tried[1])
    found = edges.narrow(3.2e9, outside, confirmed, tried, results)
    return [] if found == wanted else [f"bracket {found}, expected {wanted}"]


def check_shifted(low, high, residual, step, vpp, wanted):
    """Compare the shifted edges and clearances with their known values, within the 2 MHz resolution."""
    figures = run(window(low, high, trim_residual_pct=residual, trim_step_pct=step), vpp)
    problems = []
    for name, known in wanted.items():
        scale = 1e3 if name.endswith("_ghz") else 1
        found = figures.get(name, float("nan")) * scale
        if not abs(found - known * scale) <= edges.RESOLUTION_HZ / 1e6:
            problems.append(f"{name} {figures.get(name)}, expected {known}")
    if figures.get("step_pct") != step:
        problems.append(f"step_pct {figures.get('step_pct')}, expected {step}")
    return problems


def check_missing_trim(name):
    try:
        run(window(3.05e9, 3.35e9, **{name: None}))
    except edges.SimulationFailed:
        return []
    return [f"a trim with no {name} did not stop the bench"]


def check_flat_step():
    try:
        run(window(3.05e9, 3.35e9, trim_step_pct=0))
    except edges.SimulationFailed:
        return []
    return ["a bank step of zero was used for the clearances"]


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


def check_pin(netlist, wanted_lock, wanted_reruns):
    """One edge run through ngspice on a synthetic output at fin/2 with a pin load from tests/cases."""
    with tempfile.TemporaryDirectory() as name:
        folder = Path(name)
        (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
        saved = dict(os.environ)
        os.environ.update(SIGNOFF_HEADER=str(CASES / "edges_header.inc"), SIGNOFF_NETLIST=str(CASES / netlist),
                          SPICE_USERINIT_DIR=name)
        edges.simulate, edges.FIXTURE = SIMULATE_WITH_NGSPICE, CASES / "synthetic_fixture.inc"
        try:
            with contextlib.redirect_stdout(io.StringIO()):
                lock = edges.locked(folder, "pin", 3.2e9, 0.4, 3)
            reruns = edges.value((folder / "pin.log").read_text(), "edge_pin_reruns")
        except edges.SimulationFailed as error:
            return [str(error)]
        finally:
            os.environ.clear()
            os.environ.update(saved)
            edges.FIXTURE = ROOT / "bench" / "ilfd_fixture.inc"
    problems = []
    if lock != wanted_lock:
        problems.append(f"counted as {'locked' if lock else 'unlocked'}")
    if reruns != wanted_reruns:
        problems.append(f"{reruns:.0f} reruns, expected {wanted_reruns}")
    return problems


CHECKS = {
    "edges_pin_rescaled": lambda: check_pin("edges_pin_sag.inc", True, 1),
    "edges_pin_held_low": lambda: check_pin("edges_pin_clamp.inc", False, 2),
    "edges_symmetric": lambda: check_window(3.05e9, 3.35e9),
    # 384 MHz in three points a step: 128, 32, 8 and 2 MHz, so four serial steps a side
    "edges_known_steps": lambda: check_edges(3.0625e9, 3.3281e9, 3.0625e9, 3.3281e9, most_steps=4),
    # an edge past the first bracket widens it once, on either side
    "edges_bracket_misses_low": lambda: check_edges(2.75e9, 3.30e9, 2.75e9, 3.30e9, most_steps=5),
    "edges_bracket_misses_high": lambda: check_edges(3.10e9, 3.65e9, 3.10e9, 3.65e9, most_steps=5),
    # past three brackets no edge is printed
    "edges_bracket_never_closes": lambda: check_edges(2.0e9, 3.30e9, None, None),
    # a lock island beyond the first unlocked point is passed over for the narrower edge, on either side
    "edges_island_low": lambda: check_edges(3.05e9, 3.35e9, 3.05e9, 3.35e9, islands=((2.80e9, 2.83e9),)),
    "edges_island_high": lambda: check_edges(3.13e9, 3.35e9, 3.13e9, 3.35e9, islands=((3.57e9, 3.60e9),)),
    "narrow_first_unlock": lambda: check_narrow([3.1e9, 3.0e9, 2.9e9], [True, False, True], (3.1e9, 3.0e9, True)),
    "narrow_first_point_unlocks": lambda: check_narrow([3.1e9, 3.0e9, 2.9e9], [False, True, True], (3.2e9, 3.1e9, True)),
    "narrow_outside_end_locks": lambda: check_narrow([3.1e9, 3.0e9, 2.9e9], [True, True, True], None),
    "narrow_confirmed_all_lock": lambda: check_narrow([3.1e9, 3.0e9, 2.9e9], [True, True, True], (2.9e9, 2.8e9, True), True),
    "edges_skewed_high": lambda: check_window(3.13e9, 3.41e9),
    "edges_skewed_low": lambda: check_window(2.71e9, 3.26e9),
    # +1.0% moves the window down 32 MHz, and half of a 2.0% step is 32 MHz at the input
    "shifted_residual_high": lambda: check_shifted(3.06e9, 3.36e9, 1.0, 2.0, 0.4, {
        "low_shifted_ghz": 3.028, "high_shifted_ghz": 3.328, "low_clear_mhz": 40, "high_clear_mhz": -4}),
    # -0.5% moves the window up 16 MHz, and half of a 1.5% step is 24 MHz
    "shifted_residual_low": lambda: check_shifted(3.05e9, 3.38e9, -0.5, 1.5, 0.4, {
        "low_shifted_ghz": 3.066, "high_shifted_ghz": 3.396, "low_clear_mhz": 10, "high_clear_mhz": 72}),
    # at 150 mVpp the goal is 3.20 GHz with the half step each side
    "shifted_150mv": lambda: check_shifted(3.17e9, 3.27e9, 0.5, 2.0, 0.15, {
        "low_shifted_ghz": 3.154, "high_shifted_ghz": 3.254, "low_clear_mhz": 14, "high_clear_mhz": 22}),
    "shifted_no_residual": lambda: check_missing_trim("trim_residual_pct"),
    "shifted_no_step": lambda: check_missing_trim("trim_step_pct"),
    "shifted_flat_step": check_flat_step,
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
