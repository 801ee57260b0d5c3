#!/usr/bin/env python3
"""Lock-in map of the model: its edges at amplitudes from 150 to 400 mVpp, at an edges run's code.

doc/plot_datasheet.py draws it with the transistors' edges."""

import argparse
import csv
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import model_params as model  # noqa: E402

AMPLITUDES_VPP = [0.150 + 0.025 * step for step in range(11)]
RESOLUTION_HZ = 2e6


def printed(log, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", log)
    return float(found[-1]) if found else None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True, help="parameter include written by bench/model_params.py")
    parser.add_argument("--edges", required=True, help="command.log of an edges run at the same corner, for its code")
    parser.add_argument("--out", default="build/map")
    arguments = parser.parse_args()

    # code of the edges run
    log = Path(arguments.edges).read_text()
    code = printed(log, "trim_code")
    if code is None:
        print(f"lock_map: no trim_code in {arguments.edges}")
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
            raise model.SimulationFailed(f"the model has no edge pair at {1000 * vpp:.0f} mVpp")
        print(f"  {1000 * vpp:.0f} mVpp: {low / 1e9:.4f} to {high / 1e9:.4f} GHz", flush=True)
        return vpp, low, high

    with ThreadPoolExecutor(max_workers=2) as pool:
        rows = list(pool.map(edges, AMPLITUDES_VPP))
    with open(folder / "lock_map.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["vpp", "model_low_hz", "model_high_hz"])
        writer.writerows(rows)
    print(f"lock_map: wrote {folder / 'lock_map.csv'}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except model.SimulationFailed as error:
        print(f"lock_map: {error}", file=sys.stderr)
        sys.exit(1)
