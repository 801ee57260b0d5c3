#!/usr/bin/env python3
"""The datasheet's sweeps: power, least locked swing and start-up against the bias reference, power
against the injection amplitude, and the absolute maximum amplitude from the stress bench at rising amplitude.

It reads the run folders that `make sweeps` and `make rating` leave (signoff sim ... --at NAME=...),
one folder a corner and value, and takes each run's value of the swept parameter from the last
'.param NAME=value' of its deck, the one that signoff appends. It prints Markdown tables that name the
run folder, and with --plots it draws the two plots (matplotlib needed, outside CI). A missing folder,
log or figure stops it with a message; nothing is filled in from a guess."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import spice_run  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
LOCK_LIMIT_DEG = 10.0
DEVICE_LIMIT_V = 1.95
STRESS_GROUPS = ("pair", "tail", "switch", "inverter", "buffer", "mirror", "other")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


class Missing(Exception):
    pass


def number(text):
    """A SPICE number with an optional scale suffix: 16u, 0.4, 2e-5."""
    found = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnumk]?)\s*", text)
    if not found:
        raise Missing(f"{text!r} is not a number")
    return float(found[1]) * SUFFIX.get(found[2], 1.0)


def swept_value(deck_text, name, where):
    """The value of parameter name in a deck: the last '.param name=value', as signoff appends it."""
    values = re.findall(rf"(?im)^\.param\s+{re.escape(name)}\s*=\s*(\S+)\s*$", deck_text)
    if not values:
        raise Missing(f"{where} sets no parameter {name}")
    return number(values[-1])


def figure(text, name, where):
    try:
        return spice_run.value(text, name)
    except spice_run.SimulationFailed as error:
        raise Missing(f"{error} of {where}") from None


def runs(folder, bench, parameter, names):
    """{corner: {value: {name: figure}}} of every run of bench under folder/spec/bench."""
    base = Path(folder) / "spec" / bench
    if not base.is_dir():
        raise Missing(f"no run folder {base}")
    found = {}
    for run in sorted(path for path in base.iterdir() if path.is_dir()):
        corner = next((name for name in sorted(CORNERS, key=len, reverse=True) if run.name.startswith(name + "_")), None)
        if corner is None:
            raise Missing(f"{run} is not named after a corner")
        deck = run / "run.sp"
        # a command bench writes its own decks, and prints the value that signoff passed it
        log = run / ("run.log" if deck.is_file() else "command.log")
        if not log.is_file():
            raise Missing(f"{run} holds no log")
        text = log.read_text(errors="replace")
        if deck.is_file():
            value = swept_value(deck.read_text(errors="replace"), parameter, deck)
        else:
            value = figure(text, parameter, log)
        figures = {name: figure(text, name, log) for name in names}
        if value in found.setdefault(corner, {}):
            raise Missing(f"two runs at {corner} with {parameter} = {value}")
        found[corner][value] = figures
    if not found:
        raise Missing(f"no runs under {base}")
    return found


def rating(points, limit=DEVICE_LIMIT_V):
    """The absolute maximum amplitude from (vpp, largest device voltage, locked) points in any order: the
    largest tested amplitude at and below which every run locked and kept every device within limit.
    Returns (rating, the first amplitude that crossed or did not lock, or None if none did)."""
    if not points:
        raise Missing("no stress runs")
    ordered = sorted(points)
    if len({vpp for vpp, _, _ in ordered}) != len(ordered):
        raise Missing("two stress runs at one amplitude")
    best = None
    for vpp, largest_v, locked in ordered:
        if not locked or largest_v > limit:
            if best is None:
                raise Missing(f"the lowest amplitude, {vpp} Vpp, already fails")
            return best, vpp
        best = vpp
    return best, None


def stress_points(found):
    points = []
    for vpp, figures in found.items():
        largest = max(figures[f"{group}_v"] for group in STRESS_GROUPS)
        points.append((vpp, largest, figures["drift_deg"] < LOCK_LIMIT_DEG))
    return points


def table(found, parameter, scale, unit, columns, folder):
    lines = [f"From {folder} ({parameter} in {unit}).", ""]
    values = values_of(found)
    header = ["Corner"] + [f"{value_label(value, scale)} {unit}" for value in values]
    for title, name, digits in columns:
        lines.append(f"{title}:")
        lines.append("")
        lines.append("| " + " | ".join(header) + " |")
        lines.append("|" + "---|" * len(header))
        for corner in CORNERS:
            if corner not in found:
                continue
            cells = [corner]
            for value in values:
                figures = found[corner].get(value)
                cells.append("not run" if figures is None else cell(figures, name, digits))
            lines.append("| " + " | ".join(cells) + " |")
        lines.append("")
    return "\n".join(lines)


def cell(figures, name, digits):
    text = f"{figures[name]:.{digits}f}"
    unlocked = [key for key, figure in figures.items() if key.startswith("drift") and figure >= LOCK_LIMIT_DEG]
    return text + (" (not locked)" if unlocked else "")


def values_of(found):
    return sorted({value for runs_at in found.values() for value in runs_at})


def value_label(value, scale):
    return f"{value / scale:g}"


def plot(found, scale, xlabel, series, title, folder, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, len(series), figsize=(4.2 * len(series), 3.4))
    axes = [axes] if len(series) == 1 else list(axes)
    for axis, (label, name) in zip(axes, series):
        for corner in CORNERS:
            if corner not in found:
                continue
            values = sorted(found[corner])
            axis.plot([value / scale for value in values], [found[corner][value][name] for value in values],
                      marker="o", label=corner)
        axis.set_xlabel(xlabel)
        axis.set_ylabel(label)
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=8)
    fig.suptitle(title, fontsize=10)
    fig.text(0.01, 0.01, f"extracted divider, {folder}", fontsize=6, color="0.4")
    fig.tight_layout(rect=(0, 0.03, 1, 0.95))
    fig.savefig(out, dpi=90)
    plt.close(fig)
    print(f"wrote {out}")


# what each sweep reads, prints and draws
SWEEPS = {
    "bias": {
        "bench": "lock", "parameter": "ibias_source", "scale": 1e-6, "unit": "uA",
        "names": ("power_mw", "swing_mvpp", "drift_3g10_deg", "drift_3g20_deg", "drift_3g30_deg"),
        "columns": [("Power locked at 3.20 GHz, 400 mVpp (mW)", "power_mw", 3),
                    ("Least locked swing at 3.10, 3.20 and 3.30 GHz, 400 mVpp (mVpp)", "swing_mvpp", 0)],
        "xlabel": "bias reference (uA)",
        "series": [("power (mW)", "power_mw"), ("least locked swing (mVpp)", "swing_mvpp")],
        "title": "Power and least swing against the bias reference, 400 mVpp", "png": "power_bias.png"},
    "startup": {
        "bench": "startup", "parameter": "ibias_source", "scale": 1e-6, "unit": "uA",
        "names": ("t90_ns",),
        "columns": [("Start-up t90 from the supply ramp (ns)", "t90_ns", 1)],
        "xlabel": "bias reference (uA)",
        "series": [("start-up t90 (ns)", "t90_ns")],
        "title": "Start-up against the bias reference", "png": "startup_bias.png"},
    "drive": {
        "bench": "drive", "parameter": "drive_vpp", "scale": 1e-3, "unit": "mVpp",
        "names": ("power_mw", "swing_mvpp", "drift_deg", "pin_mvpp"),
        "columns": [("Power locked at 3.20 GHz (mW)", "power_mw", 3), ("Output swing (mVpp)", "swing_mvpp", 0)],
        "xlabel": "injection at the pin (mVpp)",
        "series": [("power (mW)", "power_mw"), ("output swing (mVpp)", "swing_mvpp")],
        "title": "Power and swing against the injection amplitude, 3.20 GHz", "png": "power_drive.png"},
}


def show_sweep(sweep, folder, plots):
    found = runs(folder, sweep["bench"], sweep["parameter"], sweep["names"])
    print(table(found, sweep["parameter"], sweep["scale"], sweep["unit"], sweep["columns"], folder))
    if plots:
        plot(found, sweep["scale"], sweep["xlabel"], sweep["series"], sweep["title"], folder, Path(plots) / sweep["png"])


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--bias", help="run folder of the lock bench at --at ibias_source=...")
    parser.add_argument("--startup", help="run folder of the startup bench at --at ibias_source=...")
    parser.add_argument("--drive", help="run folder of the drive bench at --at drive_vpp=...")
    parser.add_argument("--stress", help="run folder of the stress bench at --at stress_vpp=...")
    parser.add_argument("--plots", help="folder to draw the plots into")
    args = parser.parse_args()
    if not (args.bias or args.startup or args.drive or args.stress):
        parser.error("give --bias, --startup, --drive or --stress")
    try:
        for key in ("bias", "startup", "drive"):
            if getattr(args, key):
                show_sweep(SWEEPS[key], getattr(args, key), args.plots)
        if args.stress:
            names = ("drift_deg", "total_mw", *(f"{group}_v" for group in STRESS_GROUPS))
            found = runs(args.stress, "stress", "stress_vpp", names)
            print(f"From {args.stress}.")
            print()
            print("| Corner | Amplitude (mVpp) | Locked | Power (mW) | " + " | ".join(STRESS_GROUPS) + " (V) |")
            print("|" + "---|" * (4 + len(STRESS_GROUPS)))
            for corner in CORNERS:
                for vpp, figures in sorted(found.get(corner, {}).items()):
                    locked = "yes" if figures["drift_deg"] < LOCK_LIMIT_DEG else "no"
                    print(f"| {corner} | {vpp * 1000:.0f} | {locked} | {figures['total_mw']:.3f} | "
                          + " | ".join(f"{figures[f'{group}_v']:.3f}" for group in STRESS_GROUPS) + " |")
            print()
            for corner in CORNERS:
                if corner in found:
                    best, crossed = rating(stress_points(found[corner]))
                    print(f"rating {corner}: every device within {DEVICE_LIMIT_V} V up to {best * 1000:.0f} mVpp"
                          + (f", crossed or unlocked at {crossed * 1000:.0f} mVpp" if crossed is not None
                             else ", the highest amplitude run"))
    except Missing as error:
        print(f"sweeps: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
