#!/usr/bin/env python3
"""Reference divider least-power checks"""

import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench" / "reference"))
import checklist  # noqa: E402
import least_power  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def settings(name):
    return least_power.read_settings(CASES / f"reference_{name}.log")


def unreadable(name):
    try:
        settings(name)
    except least_power.Unreadable:
        return []
    return [f"reference_{name}.log was read"]


def check_corner():
    best = least_power.least(settings("threshold_55"))
    if best is None or (best["tail_ua"], best["power_mw"]) != (55.0, 0.203):
        return [f"least setting {best}, expected 0.203 mW at 55 uA"]
    line = least_power.corner_line("tt", settings("threshold_55"))
    return [] if line.startswith("tt: 0.203 mW at 55 uA") and "bound" not in line else [f"printed '{line}'"]


def check_bounds():
    problems = []
    line = least_power.corner_line("ff_cold", settings("lowest_divides"))
    if "0.145 mW at 40 uA" not in line or "upper bound" not in line:
        problems.append(f"lowest setting printed '{line}'")
    line = least_power.corner_line("ss_hot", settings("none"))
    if "no setting from 40 to 65 uA divides" not in line:
        problems.append(f"no divide printed '{line}'")
    return problems


def check_mismatch():
    """Both orders of two samples: every sample divides from 65 uA, own least power 0.187 and 0.203 mW."""
    problems = []
    first, second = settings("threshold_55"), settings("threshold_65")
    for samples in ({"sample_1": first, "sample_2": second}, {"sample_1": second, "sample_2": first}):
        summary = least_power.mismatch_lines(samples)[-1]
        expected = "every sample divides from 65 uA, where they draw 0.241 to 0.244 mW; " \
                   "each sample's own least power is 0.187 to 0.203 mW"
        if expected not in summary:
            problems.append(f"printed '{summary}'")
    return problems


def check_mismatch_none():
    summary = least_power.mismatch_lines({"sample_1": settings("threshold_55"), "sample_2": settings("none")})[-1]
    return [] if "no setting divides on every sample" in summary else [f"printed '{summary}'"]


def check_grids():
    try:
        least_power.mismatch_lines({"sample_1": settings("threshold_55"), "sample_2": settings("other_grid")})
    except least_power.Unreadable:
        return []
    return ["samples on different tail settings were compared"]


def check_command():
    """The command on sample folders, and on a folder with none."""
    problems = []
    with tempfile.TemporaryDirectory() as folder:
        for index, name in ((1, "threshold_65"), (2, "threshold_55")):
            (Path(folder) / f"ss_hot_sample_{index}").mkdir()
            shutil.copy(CASES / f"reference_{name}.log", Path(folder) / f"ss_hot_sample_{index}" / "run.log")
        done = subprocess.run([sys.executable, str(ROOT / "bench" / "reference" / "least_power.py"),
                               "--mismatch", folder], capture_output=True, text=True)
        if done.returncode != 0 or "every sample divides from 65 uA" not in done.stdout:
            problems.append(f"sample folders gave exit {done.returncode}: {done.stdout}{done.stderr}")
        empty = Path(folder) / "empty"
        empty.mkdir()
        done = subprocess.run([sys.executable, str(ROOT / "bench" / "reference" / "least_power.py"),
                               "--mismatch", str(empty)], capture_output=True, text=True)
        if done.returncode == 0:
            problems.append("a folder with no samples passed")
    return problems


CHECKS = {
    "corner threshold": check_corner,
    "lowest setting and no divide": check_bounds,
    "every sample, both orders": check_mismatch,
    "a sample that never divides": check_mismatch_none,
    "samples on different settings fail": check_grids,
    "garbled log fails": lambda: unreadable("garbled"),
    "truncated log fails": lambda: unreadable("truncated"),
    "missing log fails": lambda: unreadable("absent"),
    "command on sample folders": check_command,
}


if __name__ == "__main__":
    sys.exit(checklist.run(CHECKS))
