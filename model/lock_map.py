#!/usr/bin/env python3
"""Lock-in map of the model: its edges at amplitudes from 150 to 400 mVpp, at the trimmed code of an edges or bank run.

doc/plot_datasheet.py draws it with the transistors' edges."""

import argparse
import csv
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import model_params as model  # noqa: E402
import spice_run  # noqa: E402

AMPLITUDES_VPP = [0.150 + 0.025 * step for step in range(11)]
RESOLUTION_HZ = 2e6
TARGET_GHZ = 1.60


def bank_codes(text):
    """Free-running f0 in GHz at codes 0 to 7 of a bank run's log, or None if any is missing or garbled."""
    f0 = {}
    code = None
    for name, number in re.findall(r"(?m)^(code|bank_f0_ghz)\s*=\s*(\S+)\s*$", text):
        try:
            number = float(number)
        except ValueError:
            return None
        if name == "code":
            code = number
        elif code is None or code != round(code) or round(code) in f0:
            return None
        else:
            f0[round(code)] = number
            code = None
    return [f0[code] for code in range(8)] if sorted(f0) == list(range(8)) else None


def nearest_code(f0):
    """The code whose f0 in GHz is nearest 1.60 GHz, as the benches trim."""
    return min(range(len(f0)), key=lambda code: abs(f0[code] - TARGET_GHZ))


def trimmed_code(text):
    """The code that a bank run's log trims to, or None."""
    f0 = bank_codes(text)
    return None if f0 is None else nearest_code(f0)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True, help="parameter include written by bench/model_params.py")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--edges", help="command.log of an edges run at the same corner, for its code")
    source.add_argument("--bank", help="run.log of a bank run at the same corner, for the code nearest 1.60 GHz")
    parser.add_argument("--out", default="build/map")
    arguments = parser.parse_args()

    # trimmed code
    log_path = Path(arguments.edges or arguments.bank)
    if not log_path.is_file():
        print(f"lock_map: no {log_path}")
        return 1
    log = log_path.read_text(errors="replace")
    try:
        code = spice_run.value(log, "trim_code") if arguments.edges else trimmed_code(log)
    except spice_run.SimulationFailed:
        code = None
    if code is None:
        print(f"lock_map: no trimmed code in {log_path}")
        return 1
    code = int(round(code))

    # model edges at each amplitude
    folder = Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)
    binary = model.compile_model(folder, Path(arguments.params).resolve())
    print(f"lock_map: model edges at code {code}, {len(AMPLITUDES_VPP)} amplitudes", flush=True)

    def edges(vpp):
        low = model.model_edge(binary, "low", vpp, code, RESOLUTION_HZ)
        high = model.model_edge(binary, "high", vpp, code, RESOLUTION_HZ)
        if low is None or high is None:
            raise spice_run.SimulationFailed(f"the model has no edge pair at {1000 * vpp:.0f} mVpp")
        print(f"  {1000 * vpp:.0f} mVpp: {low / 1e9:.4f} to {high / 1e9:.4f} GHz", flush=True)
        return vpp, low, high

    with ThreadPoolExecutor(max_workers=2) as pool:
        rows = list(pool.map(edges, AMPLITUDES_VPP))
    with open(folder / "lock_map.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["vpp", "model_low_hz", "model_high_hz", "code"])
        writer.writerows(row + (code,) for row in rows)
    print(f"lock_map: wrote {folder / 'lock_map.csv'}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice_run.SimulationFailed as error:
        print(f"lock_map: {error}", file=sys.stderr)
        sys.exit(1)
