#!/usr/bin/env python3
"""Lock-in map of the model, with transistor edges."""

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
    parser.add_argument("--edges", required=True, help="command.log of an edges run at the same corner")
    parser.add_argument("--out", default="build/map")
    parser.add_argument("--png", default=None)
    parser.add_argument("--source", default="extracted", help="what the transistor edges were run on")
    arguments = parser.parse_args()

    # code and transistor edges of the edges run
    log = Path(arguments.edges).read_text()
    code = printed(log, "trim_code")
    if code is None:
        print(f"lock_map: no trim_code in {arguments.edges}")
        return 1
    code = int(round(code))
    transistor = [(0.40, printed(log, "low_ghz"), printed(log, "high_ghz")), (0.15, printed(log, "low_150_ghz"), None)]
    if transistor[0][1] is None or transistor[0][2] is None:
        print(f"lock_map: no 400 mVpp edges in {arguments.edges}")
        return 1

    # model edges at each amplitude
    folder = Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)
    binary = model.compile_model(folder, Path(arguments.params).resolve())
    print(f"lock_map: model edges at code {code}, {len(AMPLITUDES_VPP)} amplitudes", flush=True)

    def edges(vpp):
        low = model.model_edge(binary, "low", vpp, code, RESOLUTION_HZ)
        high = model.model_edge(binary, "high", vpp, code, RESOLUTION_HZ)
        print(f"  {1000 * vpp:.0f} mVpp: {low / 1e9:.4f} to {high / 1e9:.4f} GHz", flush=True)
        return vpp, low, high

    with ThreadPoolExecutor(max_workers=2) as pool:
        rows = list(pool.map(edges, AMPLITUDES_VPP))
    with open(folder / "lock_map.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["vpp", "model_low_hz", "model_high_hz"])
        writer.writerows(rows)

    if arguments.png:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plot
        figure, axes = plot.subplots(figsize=(5.2, 3.4), dpi=110)
        axes.plot([low / 1e9 for _, low, _ in rows], [1000 * vpp for vpp, _, _ in rows], "b-", label="model")
        axes.plot([high / 1e9 for _, _, high in rows], [1000 * vpp for vpp, _, _ in rows], "b-")
        for vpp, low, high in transistor:
            for edge in (low, high):
                if edge is not None:
                    axes.plot([edge], [1000 * vpp], "ro")
        axes.plot([], [], "ro", label=f"transistors ({arguments.source})")
        axes.axvspan(3.10, 3.30, color="0.9", zorder=0)
        axes.set_xlabel("input frequency (GHz)")
        axes.set_ylabel("amplitude at the pin (mVpp)")
        axes.set_title(f"Lock-in map at tt, code {code}", fontsize=10)
        axes.legend(fontsize=8, loc="upper center")
        figure.text(0.01, 0.01, f"model: {Path(arguments.params).name}; transistors: {arguments.edges}", fontsize=5)
        figure.tight_layout(rect=(0, 0.03, 1, 1))
        figure.savefig(arguments.png)
        print(f"lock_map: wrote {arguments.png}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except model.SimulationFailed as error:
        print(f"lock_map: {error}", file=sys.stderr)
        sys.exit(1)
