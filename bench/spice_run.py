"""ngspice runs and their figures."""

import re
import subprocess


class SimulationFailed(Exception):
    pass


# read one printed figure

def value(text, name):
    found = re.findall(rf"(?m)^{name}[ \t]*=[ \t]*(\S+)[ \t]*$", text)
    if not found:
        raise SimulationFailed(f"no {name} in the ngspice output")
    try:
        return float(found[-1])
    except ValueError:
        raise SimulationFailed(f"{name} = {found[-1]} is not a number") from None


# run one deck in batch

def run_ngspice(folder, label, deck_text):
    deck = folder / f"{label}.sp"
    deck.write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / f"{label}.log").write_text(text)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted", text):
        raise SimulationFailed(f"ngspice failed in {label}; see {folder / (label + '.log')}")
    return text


# read a wrdata file

def read_wave(path):
    """Columns of a wrdata file written with one scale and vector names."""
    if not path.is_file():
        raise SimulationFailed(f"no wave file {path}")
    rows = path.read_text().split("\n")
    names = rows[0].split()
    if len(names) < 2 or names[0] != "time":
        raise SimulationFailed(f"{path} has no header of vector names")
    columns = {name: [] for name in names}
    for number, row in enumerate(rows[1:], start=2):
        if not row.strip():
            continue
        fields = row.split()
        if len(fields) != len(names):
            raise SimulationFailed(f"{path} line {number} has {len(fields)} fields, not {len(names)}")
        try:
            for name, field in zip(names, fields):
                columns[name].append(float(field))
        except ValueError:
            raise SimulationFailed(f"{path} line {number} is not numeric") from None
    if len(columns["time"]) < 100:
        raise SimulationFailed(f"{path} holds only {len(columns['time'])} points")
    return columns
