#!/usr/bin/env python3
"""Known-answer checks of the between bench, with a stand-in for ngspice."""

import contextlib
import io
import math
import os
import re
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import between  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

# stand-in tank: capacitance in units of the nominal, the fixed MIM split into area and edge
REST, UNIT, AREA_SHARE, EDGE_SHARE = 0.2, 0.033, 0.6, 0.1
PLATE_UM2, EDGE_UM = 200.0, 80.0
K_HZ = 1.616e9 * math.sqrt(REST + 3 * UNIT + AREA_SHARE + EDGE_SHARE)
HALF_RANGE_HZ = {0.4: 100e6, 0.15: 30e6}


def tank_f0(code, area, edge):
    return K_HZ / math.sqrt(REST + code * UNIT + AREA_SHARE * area / PLATE_UM2 + EDGE_SHARE * edge / EDGE_UM)


def fixed_mim(netlist):
    """Plate area and edge length of the bank's fixed MIMs, read back from a netlist."""
    area = edge = 0.0
    for line in between.logical_lines(Path(netlist).read_text()):
        if line.startswith("XCf"):
            width = float(re.search(r"w=(\S+)", line)[1])
            length = float(re.search(r"l=(\S+)", line)[1])
            area, edge = area + width * length, edge + 2 * (width + length)
    return area, edge


def exact_scale(target):
    """The scale that puts code 3 of the stand-in tank at target, from its quadratic in sqrt(scale)."""
    needed = (K_HZ / target) ** 2 - REST - 3 * UNIT
    a, b = AREA_SHARE, EDGE_SHARE
    root = (-b + math.sqrt(b * b + 4 * a * needed)) / (2 * a)
    return root ** 2


def stand_in(trim=None, settled=1, insensitive=False):
    """A stand-in for run_deck: a trim at code 3, free runs from the netlist's fixed MIM, and a lock window."""
    above, below = tank_f0(3, PLATE_UM2, EDGE_UM), tank_f0(4, PLATE_UM2, EDGE_UM)
    figures = {"trim_code": 3, "trim_f0_ghz": above / 1e9, "trim_residual_pct": 100 * (above / 1.6e9 - 1),
               "trim_step_pct": 100 * (above - below) / 1.6e9}
    figures.update(trim or {})
    trim_text = "".join(f"{name} = {number}\n" for name, number in figures.items() if number is not None)

    def run_deck(folder, label, netlist, code, frequencies, vpp, free_run=False):
        if code < 0:
            return trim_text + "between_drift_0 = 0.001\n"
        f0 = tank_f0(code, PLATE_UM2, EDGE_UM) if insensitive else tank_f0(code, *fixed_mim(netlist))
        if free_run:
            return f"code = {code}\nfree_f0_ghz = {f0 / 1e9}\nfree_settled = {settled}\n"
        drifts = [0.001 if abs(frequency - 2 * f0) <= HALF_RANGE_HZ[vpp] else 500.0 for frequency in frequencies]
        return "".join(f"between_drift_{index} = {drift}\n" for index, drift in enumerate(drifts))

    return run_deck


def run(run_deck):
    """The figures that main() prints, as {name: value}."""
    between.run_deck = run_deck
    printed = io.StringIO()
    with tempfile.TemporaryDirectory() as folder, contextlib.redirect_stdout(printed):
        netlist = Path(folder) / "cells.spice"
        netlist.write_text((CASES / "between_cells.spice").read_text())
        os.environ["SIGNOFF_DIR"] = folder
        os.environ["SIGNOFF_NETLIST"] = str(netlist)
        between.main()
    figures = {}
    for line in printed.getvalue().splitlines():
        name, equals, number = line.partition(" = ")
        if equals:
            figures[name.strip()] = float(number)
    return figures


def check_dies():
    figures = run(stand_in())
    step = figures.get("step_pct", float("nan")) / 100
    problems = []
    for side, sign in (("plus", 1), ("minus", -1)):
        target = 1.6e9 * (1 + sign * step / 2)
        found = figures.get(f"{side}_f0_ghz", float("nan")) * 1e9
        if not abs(found / target - 1) <= between.TOLERANCE:
            problems.append(f"{side}_f0_ghz {found / 1e9:.6g}, expected within 0.1% of {target / 1e9:.6g}")
        if not abs(figures.get(f"{side}_residual_pct", float("nan")) - sign * 50 * step) <= 0.1:
            problems.append(f"{side}_residual_pct {figures.get(f'{side}_residual_pct')}, expected {sign * 50 * step:.4g}")
        # 0.1% of f0 is 0.2% of the tank capacitance, which is at most 0.4% of the fixed MIM's scale
        if not abs(figures.get(f"{side}_scale", float("nan")) - exact_scale(target)) <= 0.004:
            problems.append(f"{side}_scale {figures.get(f'{side}_scale')}, expected {exact_scale(target):.5g}")
    if not abs(step - 0.016282) <= 1e-5:
        problems.append(f"step_pct {100 * step:.6g}, expected 1.6282")
    # the plus die sits high and misses 3.10 GHz, the minus die sits low and misses 3.30 GHz
    wanted = {"plus_drift_3g10_deg": 500, "plus_drift_3g20_deg": 0.001, "plus_drift_3g30_deg": 0.001,
              "plus_drift_150mv_deg": 0.001, "minus_drift_3g10_deg": 0.001, "minus_drift_3g20_deg": 0.001,
              "minus_drift_3g30_deg": 500, "minus_drift_150mv_deg": 0.001}
    for name, drift in wanted.items():
        if figures.get(name) != drift:
            problems.append(f"{name} {figures.get(name)}, expected {drift}")
    return problems


def check_scaling():
    text = (CASES / "between_cells.spice").read_text()
    scaled, names = between.scaled_netlist(text, 0.81)
    problems = [] if names == ["XCf1", "XCf2"] else [f"scaled {names}, expected XCf1 and XCf2"]
    for line in scaled.splitlines():
        name = line.split()[0] if line.split() else ""
        sizes = re.findall(r"\b[wl]=(\S+)", line)
        if name in ("XCf1", "XCf2") and sizes != ["9", "9"]:
            problems.append(f"{name} has W and L {sizes}, expected 9 and 9")
        if name in ("XCp0_0", "XCc") and sizes not in (["5.45", "5.45"], ["17", "17"]):
            problems.append(f"{name} was scaled to {sizes}")
    return problems


def expect_failure(run_deck, netlist_text=None, reason=""):
    def attempt():
        if netlist_text is None:
            run(run_deck)
        else:
            between.scaled_netlist(netlist_text, 1.0)

    try:
        attempt()
    except between.SimulationFailed:
        return []
    return [f"{reason} did not stop the bench"]


EXTRACTED = """* ilfd_core, extracted by Magic
.subckt ilfd_core tankp tankn inj ibias ibuf code0 code1 code2 vdd vss
X0 tankp xbank_a0 sky130_fd_pr__cap_mim_m3_1 l=4.57 w=4.57
X1 tankn tankp sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 xbank_a0 code0 xbank_b0 vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.8 as=0.4 ps=2.8 w=2.5 l=0.15
X3 tankp tankn sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 tankp tankn 28f
.ends
"""

DIVIDER = EXTRACTED.replace("* ilfd_core, extracted by Magic", "* ilfd, extracted by Magic").replace(
    ".subckt ilfd_core tankp tankn inj ibias ibuf code0 code1 code2 vdd vss",
    ".subckt ilfd vdd vss inj ibias code0 code1 code2 tankp tankn outp outn").replace("xbank_", "xcore_xbank_")


def check_extracted(netlist=EXTRACTED):
    """The fixed MIMs of a flat extracted core or divider are found and scaled, and nothing else is."""
    try:
        text, names = between.scaled_netlist(netlist, 0.81)
    except between.SimulationFailed as error:
        return [f"the extracted core stopped the bench: {error}"]
    problems = [] if names == ["X1", "X3"] else [f"scaled {names}, expected X1 and X3"]
    for line in text.splitlines():
        words = line.split()
        if words[:1] in (["X1"], ["X3"]) and "w=9" not in words:
            problems.append(f"{words[0]} reads {line}, expected W and L of 9")
        if words[:1] == ["X0"] and "w=4.57" not in words:
            problems.append(f"the unit X0 was scaled: {line}")
    return problems


CHECKS = {
    "between_dies": check_dies,
    "between_extracted": check_extracted,
    "between_divider": lambda: check_extracted(DIVIDER),
    "between_scaling": check_scaling,
    "between_no_fixed_mim": lambda: expect_failure(None, "* bank\n.subckt ilfd_bank tankp tankn\n"
                                                   "XCp0_0 tankp a0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5\n.ends\n",
                                                   "a bank with no fixed MIM"),
    "between_no_step": lambda: expect_failure(stand_in(trim={"trim_step_pct": None}), reason="a trim with no step"),
    "between_garbled_residual": lambda: expect_failure(stand_in(trim={"trim_residual_pct": "nan%"}),
                                                       reason="a garbled residual"),
    "between_unsettled": lambda: expect_failure(stand_in(settled=0), reason="an unsettled free run"),
    "between_insensitive": lambda: expect_failure(stand_in(insensitive=True), reason="a fixed MIM that moves no f0"),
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
