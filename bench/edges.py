#!/usr/bin/env python3
"""ILFD lock edges by bisection."""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import model_params as model
from spice_run import SimulationFailed, run_ngspice, value

ROOT = Path(__file__).resolve().parent.parent
CENTRE_HZ = 3.2e9
BAND_HZ = (3.1e9, 3.3e9)
FULL_BAND_VPP = 0.4
# Three points a step cut the bracket to a quarter: 384, 128, 32, 8 and 2 MHz in four serial steps.
FIRST_SPAN_HZ = 0.384e9
POINTS_PER_STEP = 3
RESOLUTION_HZ = 2e6
MAX_WIDENINGS = 2
LOCK_LIMIT_DEG = 10.0
SENSITIVITY_VPP = 0.15
PHASE_HZ = (3.15e9, 3.25e9)
FIXTURE = ROOT / "bench" / "ilfd_fixture.inc"

DECK = """* ILFD lock edge run
.include {header}
.include {netlist}
.include {fixture}

.control
compose inj_freq values {frequency:.6e}
let inj_vpp = {vpp}
let run_ns = 300
let startup_run = 0
let preset_code = {code}
.endc

.include {root}/bench/ilfd_measure.inc

.control
let edge_drift_deg = run_drift
let edge_pin_mvpp = run_pin
let edge_pin_reruns = run_reruns
print edge_drift_deg edge_pin_mvpp edge_pin_reruns
.endc
.end
"""


def simulate(folder, label, frequency, vpp, code):
    """Run one locked run and return (drift in degrees, the log's text)."""
    text = run_ngspice(folder, label, DECK.format(
        header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], fixture=FIXTURE, root=ROOT,
        frequency=frequency, vpp=vpp, code=code))
    return value(text, "edge_drift_deg"), text


def locked(folder, label, frequency, vpp, code):
    # The include reruns a run whose pin is off, so a drift of 360 here is a real unlock or a pin it could not fix.
    drift, text = simulate(folder, label, frequency, vpp, code)
    pin, reruns = value(text, "edge_pin_mvpp"), value(text, "edge_pin_reruns")
    print(f"  {label}: {frequency / 1e9:.4f} GHz drift {drift:.3g} deg pin {pin:.2f} mVpp reruns {reruns:.0f}", flush=True)
    return drift < LOCK_LIMIT_DEG


def points(inside, outside, confirmed):
    """Frequencies to run in one step, from the inside out; the outside end is run until it fails to lock."""
    parts = POINTS_PER_STEP + 1 if confirmed else POINTS_PER_STEP
    return [inside + (outside - inside) * index / parts for index in range(1, POINTS_PER_STEP + 1)]


def narrow(inside, outside, confirmed, tried, results):
    """The new bracket (inside, outside, confirmed) after one step, or None when every point locked,
    the unconfirmed outside end among them.

    The first point from the inside that fails to lock is the new outside, whatever lies beyond it,
    so a lock island outside the window never widens the edge."""
    for index, lock in enumerate(results):
        if not lock:
            return (tried[index - 1] if index else inside), tried[index], True
    if not confirmed:
        return None
    return tried[-1], outside, True


def edge(folder, side, vpp, code, label=None):
    """Search one edge to RESOLUTION_HZ and return the last locked frequency, or None."""
    sign = -1 if side == "low" else 1
    label = label or side
    inside, outside, confirmed = CENTRE_HZ, CENTRE_HZ + sign * FIRST_SPAN_HZ, False
    widenings = step = 0
    with ThreadPoolExecutor(max_workers=POINTS_PER_STEP) as pool:
        while not confirmed or abs(outside - inside) > RESOLUTION_HZ:
            tried = points(inside, outside, confirmed)
            jobs = [pool.submit(locked, folder, f"{label}_step{step}_{index}", frequency, vpp, code)
                    for index, frequency in enumerate(tried)]
            found = narrow(inside, outside, confirmed, tried, [job.result() for job in jobs])
            step += 1

            # widen a bracket whose outside end still locks
            if found is None:
                widenings += 1
                if widenings > MAX_WIDENINGS:
                    return None
                inside, outside = outside, outside + sign * FIRST_SPAN_HZ
                continue
            inside, outside, confirmed = found
    return inside


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vpp = float(os.environ.get("SIGNOFF_EDGE_VPP", "0.4"))
    print(f"edges at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}, {vpp * 1000:.0f} mVpp", flush=True)

    # trim once, and check lock at the centre
    drift, text = simulate(folder, "centre", CENTRE_HZ, vpp, -1)
    code = int(round(value(text, "trim_code")))
    for name in ("trim_code", "trim_f0_ghz", "trim_residual_pct", "trim_amplitude_mv"):
        print(f"{name} = {value(text, name):.6g}")
    print(f"centre_pin_mvpp = {value(text, 'edge_pin_mvpp'):.6g}")
    print(f"centre_pin_reruns = {value(text, 'edge_pin_reruns'):.6g}")
    residual = value(text, "trim_residual_pct") / 100
    step = value(text, "trim_step_pct") / 100
    if not step > 0:
        raise SimulationFailed(f"the trim's bank step of {100 * step:.6g}% is not positive")
    print(f"step_pct = {100 * step:.6g}")
    print(f"centre_drift_deg = {drift:.6g}", flush=True)

    low = high = low_small = None
    # edge_model=0 leaves out the model's block runs, for window sweeps at every corner
    with_model = abs(vpp - FULL_BAND_VPP) < 1e-9 and float(os.environ.get("SIGNOFF_EDGE_MODEL", "1")) != 0
    table = phases = None
    if drift < LOCK_LIMIT_DEG:
        with ThreadPoolExecutor(max_workers=7) as pool:
            low_job = pool.submit(edge, folder, "low", vpp, code)
            high_job = pool.submit(edge, folder, "high", vpp, code)
            if with_model:
                table, phases, low_small = model_runs(folder, pool, vpp, code)
            low, high = low_job.result(), high_job.result()

    # A missing edge gives a failing range, not a void run.
    if low is None or high is None:
        print("an edge was not found: the centre did not lock, or lock held past the widest bracket")
        print("range_pct = 0")
        return 0
    print(f"low_ghz = {low / 1e9:.6g}")
    print(f"high_ghz = {high / 1e9:.6g}")
    print(f"range_pct = {100 * (high - low) / CENTRE_HZ:.6g}")

    # shift the window to zero residual, and clear the goal by half a step each side
    # The full band is the goal from 400 mVpp, and 3.20 GHz alone below it.
    shift = CENTRE_HZ * residual
    low_shifted, high_shifted = low - shift, high - shift
    half_step = CENTRE_HZ * step / 2
    goal_low, goal_high = BAND_HZ if vpp >= FULL_BAND_VPP - 1e-9 else (CENTRE_HZ, CENTRE_HZ)
    print(f"low_shifted_ghz = {low_shifted / 1e9:.6g}")
    print(f"high_shifted_ghz = {high_shifted / 1e9:.6g}")
    print(f"goal_low_ghz = {(goal_low - half_step) / 1e9:.6g}")
    print(f"goal_high_ghz = {(goal_high + half_step) / 1e9:.6g}")
    print(f"low_clear_mhz = {(goal_low - half_step - low_shifted) / 1e6:.6g}")
    print(f"high_clear_mhz = {(high_shifted - goal_high - half_step) / 1e6:.6g}")
    if with_model:
        compare_model(folder, table, phases, code, vpp, low, high, low_small)
    return 0


def model_runs(folder, pool, vpp, code):
    """The model's block runs, two interior locked runs and the 150 mVpp edge, alongside the two edges."""
    small_job = pool.submit(edge, folder, "low", SENSITIVITY_VPP, code, "small_low")
    corner = model.Corner(folder)
    phase_jobs = [pool.submit(corner.locked, f"phase_{round(frequency / 1e7)}", vpp, code, frequency=frequency)
                  for frequency in PHASE_HZ]
    table = model.parameters(corner, code, pool)
    return table, [job.result() for job in phase_jobs], small_job.result()


def compare_model(folder, table, phases, code, vpp, low, high, low_small):
    """Print the model's parameters, its phase check and its edges against the transistors'."""
    model.print_parameters(table)
    corner_name = os.environ.get("SIGNOFF_CORNER", "unnamed")
    path = folder / f"ilfd_params_{corner_name}.svh"
    model.write_parameters(table, path, corner_name, "this corner's block runs")
    binary = model.compile_model(folder, path)

    # change of locked phase between two interior frequencies
    measured = [model.output_phase_deg(found["crossings"], frequency) for found, frequency in zip(phases, PHASE_HZ)]
    modelled = [model.model_locked_phase_deg(binary, frequency, vpp, code) for frequency in PHASE_HZ]
    change = wrap_half_turn(measured[1] - measured[0])
    model_change = wrap_half_turn(modelled[1] - modelled[0])
    print(f"phase_change_deg = {change:.6g}")
    print(f"model_phase_change_deg = {model_change:.6g}")
    print(f"model_phase_err_deg = {abs(model_change - change):.6g}", flush=True)

    # edges at 400 mVpp, and the lower one at 150 mVpp
    model_low = model.model_edge(binary, "low", vpp, code, RESOLUTION_HZ)
    model_high = model.model_edge(binary, "high", vpp, code, RESOLUTION_HZ)
    if model_low is None or model_high is None:
        print("the model did not lock at the centre or held lock past the widest bracket")
        return
    print_pair("low", low, model_low)
    print_pair("high", high, model_high)
    model_small = model.model_edge(binary, "low", SENSITIVITY_VPP, code, RESOLUTION_HZ)
    if low_small is None or model_small is None:
        print("an edge at 150 mVpp was not found")
        return
    print(f"low_150_ghz = {low_small / 1e9:.6g}")
    print_pair("low_150", low_small, model_small)


def print_pair(name, transistors, modelled):
    print(f"model_{name}_ghz = {modelled / 1e9:.6g}")
    print(f"model_{name}_err_mhz = {abs(modelled - transistors) / 1e6:.6g}")


def wrap_half_turn(degrees):
    """Reduce to -90 to 90 degrees, since a divide-by-2 may lock in either of two states."""
    return degrees - 180 * math.floor((degrees + 90) / 180)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SimulationFailed as error:
        print(f"edges: {error}", file=sys.stderr)
        sys.exit(1)
