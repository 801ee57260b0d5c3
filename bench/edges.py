#!/usr/bin/env python3
"""ILFD lock edges by bisection."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CENTRE_HZ = 3.2e9
BAND_HZ = (3.1e9, 3.3e9)
FULL_BAND_VPP = 0.4
FIRST_STEP_HZ = 0.4e9
RESOLUTION_HZ = 2e6
MAX_WIDENINGS = 2
LOCK_LIMIT_DEG = 10.0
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


class SimulationFailed(Exception):
    pass


def value(text, name):
    found = re.findall(rf"(?m)^{name}[ \t]*=[ \t]*(\S+)[ \t]*$", text)
    if not found:
        raise SimulationFailed(f"no {name} in the ngspice output")
    try:
        return float(found[-1])
    except ValueError:
        raise SimulationFailed(f"{name} = {found[-1]} is not a number") from None


def simulate(folder, label, frequency, vpp, code):
    """Run one locked run and return (drift in degrees, the log's text)."""
    deck = folder / f"{label}.sp"
    deck.write_text(DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                                fixture=FIXTURE, root=ROOT, frequency=frequency, vpp=vpp, code=code))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / f"{label}.log").write_text(text)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted", text):
        raise SimulationFailed(f"ngspice failed in {label}; see {folder / (label + '.log')}")
    return value(text, "edge_drift_deg"), text


def locked(folder, label, frequency, vpp, code):
    # The include reruns a run whose pin is off, so a drift of 360 here is a real unlock or a pin it could not fix.
    drift, text = simulate(folder, label, frequency, vpp, code)
    pin, reruns = value(text, "edge_pin_mvpp"), value(text, "edge_pin_reruns")
    print(f"  {label}: {frequency / 1e9:.4f} GHz drift {drift:.3g} deg pin {pin:.2f} mVpp reruns {reruns:.0f}", flush=True)
    return drift < LOCK_LIMIT_DEG


def edge(folder, side, vpp, code):
    """Bisect one edge to RESOLUTION_HZ and return the last locked frequency, or None."""
    sign = -1 if side == "low" else 1
    inside = CENTRE_HZ
    outside = CENTRE_HZ + sign * FIRST_STEP_HZ
    for widening in range(MAX_WIDENINGS + 1):
        if not locked(folder, f"{side}_out{widening}", outside, vpp, code):
            break
        inside, outside = outside, outside + sign * FIRST_STEP_HZ
    else:
        return None
    step = 0
    while abs(outside - inside) > RESOLUTION_HZ:
        middle = (inside + outside) / 2
        if locked(folder, f"{side}_step{step}", middle, vpp, code):
            inside = middle
        else:
            outside = middle
        step += 1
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

    low = high = None
    if drift < LOCK_LIMIT_DEG:
        with ThreadPoolExecutor(max_workers=2) as pool:
            low_job = pool.submit(edge, folder, "low", vpp, code)
            high_job = pool.submit(edge, folder, "high", vpp, code)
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
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SimulationFailed as error:
        print(f"edges: {error}", file=sys.stderr)
        sys.exit(1)
