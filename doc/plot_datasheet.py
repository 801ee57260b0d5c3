#!/usr/bin/env python3
"""The datasheet's plots, drawn from the run folders of signoff sim and make map.

Every plot names, in small print at its foot, the run folder that it was drawn from. A missing
folder, log or figure stops the script with a message; nothing is drawn from a guess.
It needs matplotlib (python3 -m pip install matplotlib); outside CI."""

import argparse
import csv
import re
import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))
import lock_map  # noqa: E402
import spice_run  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
DUTY_LIMITS_PCT = (44, 56)
TARGET_GHZ = 1.60
BAND_GHZ = (3.10, 3.30)


class Missing(Exception):
    pass


def text_of(path):
    path = Path(path)
    if not path.is_file():
        raise Missing(f"no {path}")
    return path.read_text(errors="replace")


def printed(text, name, where):
    """The last figure printed as 'name = number'."""
    try:
        return spice_run.value(text, name)
    except spice_run.SimulationFailed as error:
        raise Missing(f"{error} of {where}") from None


def wave(path, names):
    """Columns of a wrdata file with a header of vector names."""
    try:
        columns = spice_run.read_wave(Path(path))
    except spice_run.SimulationFailed as error:
        raise Missing(str(error)) from None
    if any(name not in columns for name in names):
        raise Missing(f"{path} lacks one of {', '.join(names)}")
    return [columns[name] for name in names]


def bank_table(folder):
    """f0 at codes 0 to 7 of a bank run."""
    log = Path(folder) / "run.log"
    f0 = lock_map.bank_codes(text_of(log))
    if f0 is None:
        raise Missing(f"{log} does not hold f0 for codes 0 to 7 once each")
    return f0


def edges_runs(logs):
    """Transistor edges of edges runs, as {corner: [(vpp_mv, low_ghz, high_ghz, code)]}."""
    found = {}
    for log in logs:
        text = text_of(log)
        header = re.search(r"(?m)^edges at (\w+), (\d+) mVpp\s*$", text)
        if not header:
            raise Missing(f"{log} is not an edges run")
        code = printed(text, "trim_code", log)
        row = (float(header[2]), printed(text, "low_ghz", log), printed(text, "high_ghz", log), round(code))
        found.setdefault(header[1], []).append(row)
    return found


def model_map(path):
    """The model's edges against amplitude from lock_map.csv, and the code they were run at."""
    path = Path(path)
    if not path.is_file():
        raise Missing(f"no {path}")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise Missing(f"{path} holds no rows")
    try:
        edges = [(1000 * float(row["vpp"]), float(row["model_low_hz"]) / 1e9, float(row["model_high_hz"]) / 1e9)
                 for row in rows]
        codes = {int(row["code"]) for row in rows}
    except (KeyError, TypeError, ValueError):
        raise Missing(f"{path} is not a table of vpp, model_low_hz, model_high_hz and code") from None
    if len(codes) != 1:
        raise Missing(f"{path} mixes codes {sorted(codes)}")
    return edges, codes.pop()


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--bank", required=True, help="bank run folder, one subfolder a corner")
    parser.add_argument("--startup", help="startup_wave run folder")
    parser.add_argument("--locked", help="locked_wave run folder")
    parser.add_argument("--duty", help="duty run folder with tt_sample_N subfolders")
    parser.add_argument("--maps", help="folder of make map, with CORNER/lock_map.csv; without it no lock-in map is drawn")
    parser.add_argument("--edges", nargs="*", default=[], help="command.log of edges runs at any corner and amplitude")
    parser.add_argument("--source", default="extracted divider", help="what the transistor runs were run on")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    source = arguments.source

    def finish(figure, note, name):
        lines = textwrap.wrap(note, 120)
        figure.text(0.01, 0.01, "\n".join(lines), fontsize=5)
        figure.tight_layout(rect=(0, 0.015 + 0.02 * len(lines), 1, 1))
        figure.savefig(out / name)
        plot.close(figure)
        print(f"plot_datasheet: wrote {out / name}")

    # f0 against code at each corner, the trimmed code ringed
    tables = {corner: bank_table(Path(arguments.bank) / corner) for corner in CORNERS}
    figure, axes = plot.subplots(figsize=(5.2, 3.4), dpi=110)
    for corner, f0 in tables.items():
        trimmed = lock_map.nearest_code(f0)
        line, = axes.plot(range(8), f0, "o-", label=f"{corner}, code {trimmed}", markersize=3)
        axes.plot([trimmed], [f0[trimmed]], "o", markersize=8, fillstyle="none", color=line.get_color())
    axes.axhline(TARGET_GHZ, color="0.5", linestyle="--", linewidth=0.8)
    axes.set_xlabel("centring code")
    axes.set_ylabel("free-running f0 (GHz)")
    axes.set_title(f"Free-running f0 against code ({source})", fontsize=10)
    axes.legend(fontsize=8)
    finish(figure, f"bench bank, {arguments.bank}", "f0_code.png")

    # start-up from the supply ramp
    if arguments.startup:
        folder = Path(arguments.startup)
        t90 = printed(text_of(folder / "run.log"), "t90_ns", folder / "run.log")
        time, tankp, tankn = wave(folder / "startup.wave", ["time", "v(tankp)", "v(tankn)"])
        figure, axes = plot.subplots(figsize=(5.2, 3.0), dpi=110)
        axes.plot([1e9 * t for t in time], [p - n for p, n in zip(tankp, tankn)], linewidth=0.4)
        axes.axvline(t90, color="r", linewidth=0.8, label=f"90% of the final amplitude, {t90:.1f} ns")
        axes.set_xlabel("time (ns)")
        axes.set_ylabel("tank, differential (V)")
        axes.set_title(f"Start-up from the supply ramp, no injection, tt ({source})", fontsize=10)
        axes.legend(fontsize=8, loc="lower right")
        finish(figure, f"bench startup_wave, {folder}", "startup.png")
    else:
        print("plot_datasheet: no --startup given, so startup.png is not drawn")

    # locked output, and its duty over mismatch
    if arguments.locked and arguments.duty:
        folder = Path(arguments.locked)
        duty = printed(text_of(folder / "run.log"), "duty_pct", folder / "run.log")
        time, outp, outn, inj = wave(folder / "locked.wave", ["time", "v(outp)", "v(outn)", "v(inj)"])
        start = time[-1] - 2.5e-9
        kept = [index for index, t in enumerate(time) if t >= start]
        samples = sorted(Path(arguments.duty).glob("tt_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
        if len(samples) != 30:
            raise Missing(f"{arguments.duty} holds {len(samples)} samples, not 30")
        duties = [printed(text_of(path / "run.log"), "duty_pct", path / "run.log") for path in samples]
        figure, (left, right) = plot.subplots(1, 2, figsize=(6.4, 3.0), dpi=110, gridspec_kw={"width_ratios": [2, 1]})
        left.plot([1e9 * time[i] - 1e9 * start for i in kept], [outp[i] - outn[i] for i in kept], label="outp - outn")
        left.plot([1e9 * time[i] - 1e9 * start for i in kept], [inj[i] for i in kept], linewidth=0.6, label="inj pin")
        left.set_xlabel("time (ns), end of the 300 ns run")
        left.set_ylabel("V")
        left.set_title(f"Locked at 3.20 GHz, 400 mVpp, duty {duty:.1f}%", fontsize=9)
        left.legend(fontsize=7, loc="lower right")
        right.plot(range(1, 31), duties, "o", markersize=3)
        for limit in DUTY_LIMITS_PCT:
            right.axhline(limit, color="r", linewidth=0.8)
        right.set_ylim(42, 58)
        right.set_xlabel("mismatch sample")
        right.set_ylabel("duty (%)")
        right.set_title(f"{min(duties):.1f} to {max(duties):.1f}%", fontsize=9)
        finish(figure, f"bench locked_wave, {folder}; bench duty, {arguments.duty} ({source}, tt)", "locked_duty.png")
    else:
        print("plot_datasheet: --locked and --duty are not both given, so locked_duty.png is not drawn")

    # lock-in map at each corner: the model's edges against amplitude, with the transistors' edges
    if arguments.maps is None:
        print("plot_datasheet: no --maps given, so the lock-in map is not drawn")
        return 0
    transistor = edges_runs(arguments.edges)
    figure, panels = plot.subplots(2, 2, figsize=(7.0, 5.6), dpi=100, sharex=True, sharey=True)
    for corner, axes in zip(CORNERS, panels.flat):
        edges, code = model_map(Path(arguments.maps) / corner / "lock_map.csv")

        # Refuse transistor edges trimmed to another code, which would come from another netlist.
        for vpp, low, high, trimmed in transistor.get(corner, []):
            if trimmed != code:
                raise Missing(f"the edges run at {corner}, {vpp:.0f} mVpp trimmed to code {trimmed}, "
                              f"the model map was run at code {code}")
        axes.plot([low for _, low, _ in edges], [vpp for vpp, _, _ in edges], "b-", label="model")
        axes.plot([high for _, _, high in edges], [vpp for vpp, _, _ in edges], "b-")
        for vpp, low, high, _ in transistor.get(corner, []):
            axes.plot([low, high], [vpp, vpp], "ro", markersize=4)
        if corner in transistor:
            axes.plot([], [], "ro", markersize=4, label="transistors")
        axes.axvspan(*BAND_GHZ, color="0.9", zorder=0)
        axes.set_title(f"{corner}, code {code}", fontsize=9)
        axes.tick_params(labelsize=7)
        axes.legend(fontsize=7, loc="upper center")
    for axes in panels[1]:
        axes.set_xlabel("input frequency (GHz)", fontsize=8)
    for axes in panels[:, 0]:
        axes.set_ylabel("amplitude at the pin (mVpp)", fontsize=8)
    figure.suptitle(f"Lock-in map at the trimmed code (model; transistors: {source})", fontsize=10)
    folders = sorted({str(Path(log).parent.parent) for log in arguments.edges})
    runs = f"{len(arguments.edges)} edges runs in {', '.join(folders)}" if folders else "none"
    finish(figure, f"model: {arguments.maps}/CORNER/lock_map.csv; transistors: {runs}", "lock_in_map.png")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Missing as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        sys.exit(1)
