#!/usr/bin/env python3
"""ILFD lock between two codes."""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from spice_run import SimulationFailed, run_ngspice, value

ROOT = Path(__file__).resolve().parent.parent
TARGET_HZ = 1.6e9
TOLERANCE = 0.001
MAX_SEARCH_RUNS = 6
FIXED_SHARE_GUESS = 0.7
MIM = "sky130_fd_pr__cap_mim_m3_1"
# the bank in the schematic, or the flat core once it is extracted
HOLDERS = ("ilfd_bank", "ilfd_core", "ilfd")
TANK_NODES = {"tankp", "tankn"}

# the lock bench's case and the sensitivity bench's case
CASES = (
    ("lock", 0.4, (("3g10", 3.1e9), ("3g20", 3.2e9), ("3g30", 3.3e9))),
    ("sensitivity", 0.15, (("150mv", 3.2e9),)),
)

DECK = """* ILFD between-code run
.include {header}
.include {netlist}
.include {root}/bench/ilfd_fixture.inc

.control
{free_run}compose inj_freq values {frequencies}
let inj_vpp = {vpp}
let run_ns = 300
let startup_run = 0
let preset_code = {code}
.endc

.include {root}/bench/ilfd_measure.inc

.control
{drifts}
.endc
.end
"""


def run_deck(folder, label, netlist, code, frequencies, vpp, free_run=False):
    """Run the include on one netlist and return the log's text."""
    # A single run leaves run_drift a scalar, which ngspice cannot index, so each drift is masked out.
    drifts = "\n".join(f"let between_drift_{index} = vecmax(run_drift * (vector(run_count) eq {index}))\n"
                       f"print between_drift_{index}" for index in range(len(frequencies)))
    return run_ngspice(folder, label, DECK.format(
        header=os.environ["SIGNOFF_HEADER"], netlist=netlist, root=ROOT, free_run="set ilfd_free_run\n" if free_run else "",
        frequencies=" ".join(f"{frequency:.6e}" for frequency in frequencies), vpp=vpp, code=code,
        drifts="" if free_run else drifts))


def logical_lines(text):
    """The netlist's lines with continuation lines joined to their first line."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def scaled_netlist(text, scale):
    """The netlist with the fixed tank MIMs at scale times their plate area, and those MIMs' names."""
    factor = scale ** 0.5
    lines, names, inside = [], [], False
    for line in logical_lines(text):
        words = line.split()
        if words[:1] == [".subckt"] and words[1:2] and words[1] in HOLDERS:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0][0] in "Xx" and MIM in words[1:4] and set(words[1:3]) == TANK_NODES:
            sizes = {}

            def resize(match):
                sizes[match[1].lower()] = float(match[2])
                return f"{match[1]}={float(match[2]) * factor:.6g}"

            line = re.sub(r"(?i)\b([wl])=([0-9.eE+-]+)", resize, line)
            if set(sizes) != {"w", "l"}:
                raise SimulationFailed(f"the fixed MIM {words[0]} has no W and L to scale")
            names.append(words[0])
        lines.append(line)
    if not names:
        raise SimulationFailed("no MIM of the bank or of the extracted core or divider joins tankp and tankn, so there is no fixed MIM to scale")
    return "\n".join(lines) + "\n", names


def free_f0(folder, label, netlist, code):
    """Kicked free-running f0 at one code, in Hz."""
    text = run_deck(folder, label, netlist, code, (3.2e9,), 0.4, free_run=True)
    found, settled = value(text, "free_f0_ghz") * 1e9, value(text, "free_settled")
    if not found > 0 or settled != 1:
        raise SimulationFailed(f"the free-running run {label} did not settle (f0 {found / 1e9:.6g} GHz)")
    return found


def search(folder, side, source, code, target, nominal):
    """The fixed-MIM area scale that puts the code's f0 within TOLERANCE of target."""
    # The secant runs on 1/f0^2, which is nearly linear in the fixed MIM's area, and its first
    # guess takes the fixed MIM as about 70% of the tank capacitance.
    points = [(1.0, nominal)]
    scale = 1 + ((nominal / target) ** 2 - 1) / FIXED_SHARE_GUESS
    for attempt in range(MAX_SEARCH_RUNS):
        if not scale > 0:
            raise SimulationFailed(f"the {side} search stepped to a scale of {scale:.6g}")
        netlist = folder / f"cells_{side}_{attempt}.spice"
        netlist.write_text(scaled_netlist(source, scale)[0])
        found = free_f0(folder, f"{side}_search{attempt}", netlist, code)
        print(f"  {side} search {attempt}: scale {scale:.6f}, f0 {found / 1e9:.6f} GHz", flush=True)
        points.append((scale, found))
        if abs(found / target - 1) <= TOLERANCE:
            return scale, found, netlist, attempt + 1
        (scale0, found0), (scale1, found1) = points[-2], points[-1]
        error0, error1 = (target / found0) ** 2 - 1, (target / found1) ** 2 - 1
        if error1 == error0:
            raise SimulationFailed(f"the {side} search saw no change of f0 with the fixed MIM")
        scale = scale1 - error1 * (scale1 - scale0) / (error1 - error0)
    raise SimulationFailed(f"the {side} search reached {found / 1e9:.6g} GHz after {MAX_SEARCH_RUNS} runs, "
                           f"not within {100 * TOLERANCE:g}% of {target / 1e9:.6g} GHz")


def die(folder, side, source, code, target, nominal):
    """Find one between-code die and run both cases on it, returning its figures in print order."""
    scale, found, netlist, runs = search(folder, side, source, code, target, nominal)
    figures = {f"{side}_target_ghz": target / 1e9, f"{side}_scale": scale, f"{side}_search_runs": runs,
               f"{side}_f0_ghz": found / 1e9, f"{side}_residual_pct": 100 * (found / TARGET_HZ - 1)}
    for bench, vpp, runs_of_case in CASES:
        text = run_deck(folder, f"{side}_{bench}", netlist, code, [frequency for _, frequency in runs_of_case], vpp)
        for index, (name, frequency) in enumerate(runs_of_case):
            drift = value(text, f"between_drift_{index}")
            print(f"  {side} die: {frequency / 1e9:.2f} GHz at {vpp * 1000:.0f} mVpp, drift {drift:.3g} deg", flush=True)
            figures[f"{side}_drift_{name}_deg"] = drift
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"between at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}", flush=True)
    source = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    names = scaled_netlist(source, 1.0)[1]
    print(f"fixed MIMs scaled: {' '.join(names)}", flush=True)

    # trim once on the nominal die
    text = run_deck(folder, "trim", os.environ["SIGNOFF_NETLIST"], -1, (3.2e9,), 0.4)
    code = int(round(value(text, "trim_code")))
    nominal = value(text, "trim_f0_ghz") * 1e9
    residual = value(text, "trim_residual_pct")
    step = value(text, "trim_step_pct") / 100
    if not step > 0:
        raise SimulationFailed(f"the trim's bank step of {100 * step:.6g}% is not positive")
    print(f"trim_code = {code}")
    print(f"trim_f0_ghz = {nominal / 1e9:.6g}")
    print(f"trim_residual_pct = {residual:.6g}")
    print(f"step_pct = {100 * step:.6g}")
    print(f"centre_drift_deg = {value(text, 'between_drift_0'):.6g}", flush=True)

    # hold the code and move its f0 to half a step above and below 1.60 GHz
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(die, folder, side, source, code, TARGET_HZ * (1 + sign * step / 2), nominal)
                for side, sign in (("plus", 1), ("minus", -1))]
        results = [job.result() for job in jobs]
    for figures in results:
        for name, number in figures.items():
            print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SimulationFailed as error:
        print(f"between: {error}", file=sys.stderr)
        sys.exit(1)
