#!/usr/bin/env python3
"""Least power of the CML reference divider"""

import argparse
import re
import sys
from pathlib import Path

FIELDS = ("tail_ua", "power_mw", "swing_mvpp", "drift_deg", "divides")
FIGURE = re.compile(r"(?m)^(\w+)\s*=\s*(\S+)\s*$")
SAMPLE = re.compile(r"^(\w+?)_sample_(\d+)$")


class Unreadable(Exception):
    pass


def read_settings(log):
    """Every tail setting of one run, as dictionaries of FIELDS, in the order printed."""
    log = Path(log)
    if not log.is_file():
        raise Unreadable(f"no {log}")
    text = log.read_text(errors="replace")
    figures = [(name, value) for name, value in FIGURE.findall(text) if name in FIELDS]
    if not figures or len(figures) % len(FIELDS):
        raise Unreadable(f"{log} holds no whole records of {', '.join(FIELDS)}")

    # group the figures into records of five
    settings = []
    for start in range(0, len(figures), len(FIELDS)):
        record = figures[start:start + len(FIELDS)]
        if tuple(name for name, _ in record) != FIELDS:
            raise Unreadable(f"{log} has a record out of order near setting {len(settings) + 1}")
        try:
            setting = {name: float(value) for name, value in record}
        except ValueError:
            raise Unreadable(f"{log} has a figure that is not a number near setting {len(settings) + 1}") from None
        if setting["divides"] not in (0.0, 1.0):
            raise Unreadable(f"{log} has a divides flag of {setting['divides']}")
        settings.append(setting)

    # the search runs upward in tail current and ends with its verdict
    tails = [setting["tail_ua"] for setting in settings]
    if tails != sorted(set(tails)):
        raise Unreadable(f"{log} does not step the tail upward")
    if "least_power_mw" not in text and "no tail setting divides" not in text:
        raise Unreadable(f"{log} stops before the search ended")
    return settings


def least(settings):
    """The dividing setting of least power, or None."""
    dividing = [setting for setting in settings if setting["divides"] == 1.0]
    return min(dividing, key=lambda setting: setting["power_mw"]) if dividing else None


def corner_line(name, settings):
    best = least(settings)
    if best is None:
        return f"{name}: no setting from {settings[0]['tail_ua']:g} to {settings[-1]['tail_ua']:g} uA divides"
    line = (f"{name}: {best['power_mw']:.3f} mW at {best['tail_ua']:g} uA "
            f"(swing {best['swing_mvpp']:.0f} mVpp, drift {best['drift_deg']:.2g} deg)")
    if best is settings[0]:
        line += ", the lowest setting, so only an upper bound"
    return line


def mismatch_lines(samples):
    """Least power at which every sample divides, and the spread of each sample's own least power."""
    grids = {tuple(setting["tail_ua"] for setting in settings) for settings in samples.values()}
    if len(grids) != 1:
        raise Unreadable("the samples were not run on the same tail settings")
    grid = grids.pop()

    # each sample's own threshold
    lines = []
    own = {}
    for name, settings in samples.items():
        best = least(settings)
        own[name] = best
        text = "none" if best is None else f"{best['power_mw']:.3f} mW at {best['tail_ua']:g} uA"
        lines.append(f"{name}: {text}")

    # the lowest setting at which every sample divides
    every = None
    for index, tail in enumerate(grid):
        if all(settings[index]["divides"] == 1.0 for settings in samples.values()):
            powers = [settings[index]["power_mw"] for settings in samples.values()]
            every = (tail, min(powers), max(powers))
            break
    count = len(samples)
    if every is None:
        lines.append(f"mismatch, {count} samples: no setting divides on every sample")
        return lines
    powers = [best["power_mw"] for best in own.values()]
    lines.append(f"mismatch, {count} samples: every sample divides from {every[0]:g} uA, "
                 f"where they draw {every[1]:.3f} to {every[2]:.3f} mW; "
                 f"each sample's own least power is {min(powers):.3f} to {max(powers):.3f} mW")
    if every[0] == grid[0]:
        lines.append("mismatch: every sample divides at the lowest setting, so that figure is only an upper bound")
    return lines


def sample_folders(folder):
    """Mismatch sample folders of a run, in sample order."""
    found = []
    for path in Path(folder).iterdir():
        match = SAMPLE.match(path.name)
        if match and path.is_dir():
            found.append((match[1], int(match[2]), path))
    return [path for _, _, path in sorted(found)]


def main():
    parser = argparse.ArgumentParser(description="Least power of the CML reference divider")
    parser.add_argument("--corners", help="reference folder of a signoff sim run, one subfolder a corner")
    parser.add_argument("--names", default="tt,ss_hot,ss_cold,ff_cold", help="corners to read from --corners")
    parser.add_argument("--mismatch", help="reference folder of a signoff sim run with --samples")
    arguments = parser.parse_args()
    if not arguments.corners and not arguments.mismatch:
        parser.error("give --corners, --mismatch or both")

    # nominal corners
    if arguments.corners:
        for name in arguments.names.split(","):
            folder = Path(arguments.corners) / name
            print(f"reference {corner_line(name, read_settings(folder / 'run.log'))}  [{folder}]", flush=True)

    # mismatch samples
    if arguments.mismatch:
        folders = sample_folders(arguments.mismatch)
        if not folders:
            raise Unreadable(f"{arguments.mismatch} holds no sample folders")
        samples = {folder.name: read_settings(folder / "run.log") for folder in folders}
        for line in mismatch_lines(samples):
            print(f"reference {line}", flush=True)
        print(f"reference mismatch run: {arguments.mismatch}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Unreadable as error:
        print(f"least_power: {error}", file=sys.stderr)
        sys.exit(1)
