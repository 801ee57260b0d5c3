#!/usr/bin/env python3
"""ILFD model parameters from block runs."""

import cmath
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "bench" / "ilfd_fixture.inc"
MODEL = ROOT / "model"
AMPLITUDES_VPP = (0.15, 0.25, 0.40)
CENTRE_HZ = 3.2e9
LOCK_LIMIT_DEG = 10.0
PARAMETER_RUN_NS = 100
MODEL_RUN_NS = 300
CURRENT_TOLERANCE = 0.01
MAX_CURRENT_CORRECTIONS = 2
PAIR_PROBES = ("vpaira", "vpairb")
# instance path of each cell that may hold the pair's fingers
PROBED_CELLS = {"ilfd_core": "xdut.xcore", "ilfd_pair": "xdut.xcore.xpair"}
DRIFT_NAMES = {3.1e9: "model_drift_3g10_deg", 3.2e9: "model_drift_3g20_deg", 3.3e9: "model_drift_3g30_deg"}

DECK = """* ILFD model parameter run
.include {header}
.include {netlist}
.include {fixture}

.control
compose inj_freq values {frequency:.6e}
let inj_vpp = {vpp}
let run_ns = {run_ns}
let startup_run = 0
let preset_code = {code}
set ilfd_wave = "{wave}"
set ilfd_wave_extra = ( {probe} )
{extra}
.endc

.include {root}/bench/ilfd_measure.inc

.control
let param_drift_deg = run_drift
let param_pin_mvpp = run_pin
print param_drift_deg param_pin_mvpp
.endc
.end
"""

COIL_DECK = """* ILFD tank inductor admittance
.include {root}/circuit/tank_inductor.sp
Xcoil tankp tankn 0 tank_inductor
Idrive tankn tankp DC 0 AC 1
.control
ac lin 1 {frequency:.9e} {frequency:.9e}
let coil_v = v(tankp) - v(tankn)
let coil_g = real(1 / coil_v)
let coil_b = imag(1 / coil_v)
print coil_g coil_b
.endc
.end
"""


class SimulationFailed(Exception):
    pass


# netlist with each pair device's source current brought out

def probe_pair(netlist):
    """Return the netlist with a 0 V source from each pair device's sources to the tail, and the
    subcircuit path of those sources.

    Fingers whose gate is tankn (drain at tankp) are device a, those whose gate is tankp are device b.
    The flat extracted core holds the fingers in ilfd_core, the schematic in ilfd_pair."""
    out, moved, inside, where = [], 0, None, None
    for line in netlist.splitlines():
        words = line.split()
        lowered = [word.lower() for word in words]
        if lowered[:1] == [".subckt"] and len(lowered) > 1 and lowered[1] in PROBED_CELLS:
            inside = lowered[1]
        elif lowered[:1] == [".ends"] and inside:
            if inside == where:
                out.append(f"{PAIR_PROBES[0]} src_a tail 0")
                out.append(f"{PAIR_PROBES[1]} src_b tail 0")
            inside = None
        elif inside and lowered and lowered[0].startswith("x") and any("nfet_01v8" in word for word in lowered) and len(words) >= 6:
            drain, gate, source = lowered[1:4]
            if gate in ("tankp", "tankn") and "tail" in (drain, source) and drain != source:
                words[1 if drain == "tail" else 3] = "src_a" if gate == "tankn" else "src_b"
                moved += 1
                if where not in (None, inside):
                    raise SimulationFailed("pair devices were found in two cells")
                where = inside
                line = " ".join(words)
        out.append(line)
    if moved == 0:
        raise SimulationFailed("no pair device was found on the tail node")
    return "\n".join(out) + "\n", moved, PROBED_CELLS[where]


# one run through the measurement include

def value(text, name):
    found = re.findall(rf"(?m)^{name}[ \t]*=[ \t]*(\S+)[ \t]*$", text)
    if not found:
        raise SimulationFailed(f"no {name} in the ngspice output")
    try:
        return float(found[-1])
    except ValueError:
        raise SimulationFailed(f"{name} = {found[-1]} is not a number") from None


def run_ngspice(folder, label, deck_text):
    deck = folder / f"{label}.sp"
    deck.write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / f"{label}.log").write_text(text)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted", text):
        raise SimulationFailed(f"ngspice failed in {label}; see {folder / (label + '.log')}")
    return text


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


# harmonics of a sampled wave

def rising_crossings(times, wave):
    crossings = []
    for index in range(1, len(times)):
        before, after = wave[index - 1], wave[index]
        if before < 0 <= after:
            share = before / (before - after)
            crossings.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return crossings


def phasor(times, wave, frequency, start, stop):
    """Complex amplitude of the component at frequency over [start, stop], by trapezoids."""
    if not stop > start:
        raise SimulationFailed("an empty window for a harmonic")
    total = 0j
    for index in range(1, len(times)):
        t0, t1 = times[index - 1], times[index]
        if t1 <= start or t0 >= stop:
            continue
        a, b = max(t0, start), min(t1, stop)
        share_a = (a - t0) / (t1 - t0)
        share_b = (b - t0) / (t1 - t0)
        wa = wave[index - 1] + share_a * (wave[index] - wave[index - 1])
        wb = wave[index - 1] + share_b * (wave[index] - wave[index - 1])
        rotation_a = cmath.exp(-2j * math.pi * frequency * a)
        rotation_b = cmath.exp(-2j * math.pi * frequency * b)
        total += (wa * rotation_a + wb * rotation_b) * (b - a) / 2
    return 2 * total / (stop - start)


def mean(times, wave, start, stop):
    return phasor(times, wave, 0.0, start, stop).real / 2


def switching(times, tank, difference, total, frequency, unit, start, stop):
    """Odd harmonics c1, c3, c5 of the pair's steering, fitted as (ib - ia) = (ia + ib) s(theta).

    The fit is weighted by the tail current itself, so instants where the tail is cut off by a
    strong injection carry no weight."""
    offset = cmath.phase(unit)
    normal = [[0.0] * 3 for _ in range(3)]
    right = [0.0] * 3
    for index in range(1, len(times)):
        t0, t1 = times[index - 1], times[index]
        if t1 <= start or t0 >= stop:
            continue
        width = min(t1, stop) - max(t0, start)
        middle = (max(t0, start) + min(t1, stop)) / 2
        share = (middle - t0) / (t1 - t0)
        tail = total[index - 1] + share * (total[index] - total[index - 1])
        steer = difference[index - 1] + share * (difference[index] - difference[index - 1])
        theta = 2 * math.pi * frequency * middle + offset
        basis = [tail * math.cos(order * theta) for order in (1, 3, 5)]
        for row in range(3):
            right[row] += basis[row] * steer * width
            for column in range(3):
                normal[row][column] += basis[row] * basis[column] * width
    return solve(normal, right)


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting for a small system."""
    size = len(vector)
    rows = [list(matrix[row]) + [vector[row]] for row in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise SimulationFailed("the steering fit is singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            rows[row] = [a - factor * b for a, b in zip(rows[row], rows[column])]
    result = [0.0] * size
    for row in reversed(range(size)):
        result[row] = (rows[row][size] - sum(rows[row][k] * result[k] for k in range(row + 1, size))) / rows[row][row]
    return result


def tank_harmonics(columns, probes, cycles, frequency=None):
    """Tank frequency and differential amplitude, and the pair's currents against the tank's phase.

    The tail's 2f phasor is taken against the square of the tank's own phase, so that a run's
    self-made 2f current and its injected one can be told apart. The pair's differential current
    (ib - ia) / 2 is the current that it drives into the tank's differential port."""
    times = columns["time"]
    tank = [p - n for p, n in zip(columns["v(tankp)"], columns["v(tankn)"])]
    current_a, current_b = columns[probes[0]], columns[probes[1]]
    total = [a + b for a, b in zip(current_a, current_b)]
    difference = [b - a for a, b in zip(current_a, current_b)]
    crossings = rising_crossings(times, tank)
    if len(crossings) < cycles + 2:
        raise SimulationFailed(f"the tank crossed zero only {len(crossings)} times")
    start, stop = crossings[-cycles - 1], crossings[-1]
    if frequency is None:
        frequency = cycles / (stop - start)
    fundamental = phasor(times, tank, frequency, start, stop)
    if abs(fundamental) == 0:
        raise SimulationFailed("the tank does not swing")
    unit = fundamental / abs(fundamental)
    second = phasor(times, total, 2 * frequency, start, stop) / unit ** 2
    drive = phasor(times, difference, frequency, start, stop) / unit / 2
    steering = switching(times, tank, difference, total, frequency, unit, start, stop)
    return {"frequency": frequency, "amplitude": abs(fundamental), "dc": mean(times, total, start, stop),
            "second": second, "drive": drive, "steering": steering}


# drift with the lock rule of the transistor benches

def drift_deg(crossings, input_frequency, end_time):
    """Spread of 360 (fin/2)(t_k - t_0 - 2k/fin) over the last 101 rising crossings, or 360."""
    if len(crossings) < 101:
        return 360.0
    last = crossings[-101:]
    if end_time - last[-1] > 4 / input_frequency:
        return 360.0
    phases = [180 * input_frequency * (t - last[0] - 2 * k / input_frequency) for k, t in enumerate(last)]
    return max(phases) - min(phases)


# model runs in Icarus

def compile_model(folder, parameters_file):
    binary = folder / "ilfd_model_run.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(binary), f"-DILFD_PARAMS=\"{parameters_file}\"",
                           str(MODEL / "ilfd_model.sv"), str(MODEL / "ilfd_injection.sv"), str(MODEL / "ilfd_model_run.sv")],
                          capture_output=True, text=True)
    if done.returncode != 0 or not binary.is_file():
        raise SimulationFailed(f"the model did not compile: {done.stderr.strip()}")
    return binary


def model_run(binary, frequency, vpp, code, stop_ns=MODEL_RUN_NS):
    """Rising output crossings of one model run, and its end time."""
    done = subprocess.run(["vvp", "-n", str(binary), f"+freq_hz={frequency:.9e}", f"+vpp={vpp}", f"+code={code}",
                           f"+stop_ns={stop_ns}"], capture_output=True, text=True)
    if done.returncode != 0 or not re.search(r"(?m)^done\s*$", done.stdout):
        raise SimulationFailed(f"the model run at {frequency:.6e} Hz failed: {done.stderr.strip()[-300:]}")
    crossings = []
    for line in done.stdout.splitlines():
        if line.startswith("cross "):
            try:
                crossings.append(float(line.split()[1]))
            except (IndexError, ValueError):
                raise SimulationFailed(f"the model printed a garbled line: {line}") from None
    return crossings, stop_ns * 1e-9


def model_locked(binary, frequency, vpp, code):
    crossings, end_time = model_run(binary, frequency, vpp, code)
    return drift_deg(crossings, frequency, end_time) < LOCK_LIMIT_DEG


def model_locked_phase_deg(binary, frequency, vpp, code):
    """Output phase against half the injection, averaged over the last 101 crossings."""
    crossings, end_time = model_run(binary, frequency, vpp, code)
    if drift_deg(crossings, frequency, end_time) >= LOCK_LIMIT_DEG:
        raise SimulationFailed(f"the model does not lock at {frequency:.6e} Hz")
    return output_phase_deg(crossings[-101:], frequency)


def output_phase_deg(crossings, input_frequency):
    """Mean phase of rising crossings against fin/2, from -180 to 180 degrees."""
    vectors = [cmath.exp(-1j * math.pi * input_frequency * t) for t in crossings]
    return math.degrees(cmath.phase(sum(vectors)))


def model_edge(binary, side, vpp, code, resolution_hz, first_step_hz=0.4e9, widenings=2):
    """Bisect the model's edge with the transistors' rule, or None."""
    sign = -1 if side == "low" else 1
    inside, outside = CENTRE_HZ, CENTRE_HZ + sign * first_step_hz
    if not model_locked(binary, inside, vpp, code):
        return None
    for _ in range(widenings + 1):
        if not model_locked(binary, outside, vpp, code):
            break
        inside, outside = outside, outside + sign * first_step_hz
    else:
        return None
    while abs(outside - inside) > resolution_hz:
        middle = (inside + outside) / 2
        if model_locked(binary, middle, vpp, code):
            inside = middle
        else:
            outside = middle
    return inside


# block runs at one corner

class Corner:
    def __init__(self, folder):
        self.folder = folder
        self.header = os.environ["SIGNOFF_HEADER"]
        netlist, moved, path = probe_pair(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
        self.netlist = folder / "probed_cells.spice"
        self.netlist.write_text(netlist)
        self.probes = [f"v.{path}.{name}#branch" for name in PAIR_PROBES]
        print(f"pair probes placed on {moved} pair devices in {path}", flush=True)

    def run(self, label, frequency, vpp, code, extra="", run_ns=PARAMETER_RUN_NS):
        wave = self.folder / f"{label}.wave"
        wave.unlink(missing_ok=True)
        text = run_ngspice(self.folder, label, DECK.format(
            header=self.header, netlist=self.netlist, fixture=FIXTURE, root=ROOT, frequency=frequency, vpp=vpp,
            run_ns=run_ns, code=code, wave=wave, probe=" ".join(self.probes), extra=extra))
        return text, read_wave(wave)

    def locked(self, label, vpp, code, frequency=CENTRE_HZ, run_ns=PARAMETER_RUN_NS):
        """Pair current, tank and output crossings of a locked run."""
        text, columns = self.run(label, frequency, vpp, code, run_ns=run_ns)
        drift = value(text, "param_drift_deg")
        if not drift < LOCK_LIMIT_DEG:
            raise SimulationFailed(f"{label} did not lock at {frequency / 1e9:.4f} GHz (drift {drift:.4g} deg)")
        found = tank_harmonics(columns, self.probes, 40, frequency=frequency / 2)
        output = [p - n for p, n in zip(columns["v(outp)"], columns["v(outn)"])]
        found["crossings"] = rising_crossings(columns["time"], output)[-101:]
        found["text"] = text
        print(f"  {label}: pair current {1e3 * found['dc']:.4f} mA, 2f {1e3 * abs(found['second']):.4f} mA, "
              f"tank {1e3 * found['amplitude']:.1f} mV", flush=True)
        return found

    def free(self, label, code, scale):
        text, columns = self.run(label, CENTRE_HZ, 0.4, code, extra=f"set ilfd_free_run\nset ilfd_ibias_scale = {scale:.6f}")
        if value(text, "free_settled") != 1:
            raise SimulationFailed(f"{label} did not settle")
        found = tank_harmonics(columns, self.probes, 20)
        print(f"  {label}: code {code} scale {scale:.4f} f0 {found['frequency'] / 1e9:.5f} GHz, pair current "
              f"{1e3 * found['dc']:.4f} mA, tank {1e3 * found['amplitude']:.1f} mV", flush=True)
        return found

    def free_at_current(self, label, code, target, scale):
        """Free-running run with the reference scaled until the pair's mean current meets target."""
        for correction in range(MAX_CURRENT_CORRECTIONS + 1):
            found = self.free(f"{label}_{correction}", code, scale)
            if abs(found["dc"] / target - 1) <= CURRENT_TOLERANCE:
                found["scale"] = scale
                return found
            scale *= target / found["dc"]
        raise SimulationFailed(f"{label}: the free-running pair current stays {found['dc'] / target:.4f} of the locked one")

    def coil_capacitance(self, frequency, label):
        """Differential tank capacitance that resonates the inductor at frequency."""
        text = run_ngspice(self.folder, label, COIL_DECK.format(root=ROOT, frequency=frequency))
        susceptance = value(text, "coil_b")
        if not susceptance < 0:
            raise SimulationFailed(f"the inductor's susceptance {susceptance} is not inductive")
        return -susceptance / (2 * math.pi * frequency), value(text, "coil_g")


def parameters(corner, code, pool, locked_400=None, all_codes=False):
    """f0, Q and K at each amplitude at the trimmed code, and f0 at every code when asked."""
    jobs = {vpp: pool.submit(corner.locked, f"locked_{round(vpp * 1000)}", vpp, code)
            for vpp in AMPLITUDES_VPP if not (locked_400 and vpp == 0.4)}
    nominal = pool.submit(corner.free, "free_nominal", code, 1.0)
    locked = {vpp: job.result() for vpp, job in jobs.items()}
    if locked_400:
        locked[0.4] = locked_400
    base = nominal.result()
    free_jobs = {vpp: pool.submit(corner.free_at_current, f"free_{round(vpp * 1000)}", code, locked[vpp]["dc"],
                                  locked[vpp]["dc"] / base["dc"]) for vpp in AMPLITUDES_VPP}
    free = {vpp: job.result() for vpp, job in free_jobs.items()}

    table = {"code": code, "amplitudes": list(AMPLITUDES_VPP), "f0": {}, "q": [], "k": [], "rows": [], "shift": []}
    for vpp in AMPLITUDES_VPP:
        held, running = locked[vpp], free[vpp]
        capacitance, _ = corner.coil_capacitance(running["frequency"], f"coil_{round(vpp * 1000)}")
        omega = 2 * math.pi * running["frequency"]

        # loaded Q: the pair's in-phase drive of the free-running tank is its loss current
        quality = omega * capacitance * running["amplitude"] / running["drive"].real

        # injection: the pair mixes the injected 2f current down through its steering s(theta).
        # Against the tank, c1 - c3 of it pulls the phase and c1 + c3 adds to the amplitude, so
        # K is the ratio whose strong-injection half-range K/sqrt(1 - K^2) matches that pair.
        injected = held["second"] - running["second"]
        c1, c3, _ = held["steering"]
        base = abs(injected) / (2 * held["dc"])
        pulling, swelling = base * (1 - c3 / c1), base * (1 + c3 / c1)
        if not 0 <= swelling < 1:
            raise SimulationFailed(f"the injection's in-phase ratio {swelling:.4g} at {vpp} Vpp is outside 0 to 1")
        reach = pulling / math.sqrt(1 - swelling ** 2)
        ratio = reach / math.sqrt(1 + reach ** 2)

        # centre: the locked run's injected phase gives the tank frequency at which it would sit at psi = 0
        psi = -cmath.phase(injected)
        pull = running["frequency"] / quality * ratio * math.sin(psi) / (1 + ratio * math.cos(psi))
        centre = (CENTRE_HZ + pull) / 2
        table["shift"].append(centre - running["frequency"])
        table["q"].append(quality)
        table["k"].append(ratio)
        table["rows"].append({"vpp": vpp, "f0": centre, "f0_free": running["frequency"], "q": quality, "k": ratio,
                              "i0": held["dc"], "i2": abs(injected), "psi": math.degrees(psi), "c1": c1, "c3": c3,
                              "amplitude": running["amplitude"], "c": capacitance, "scale": running["scale"]})
    table["f0"][code] = [free[vpp]["frequency"] + shift for vpp, shift in zip(AMPLITUDES_VPP, table["shift"])]

    if all_codes:
        others = [other for other in range(8) if other != code]
        code_jobs = {(other, vpp): pool.submit(corner.free, f"free_code{other}_{round(vpp * 1000)}", other, free[vpp]["scale"])
                     for other in others for vpp in AMPLITUDES_VPP}
        for other in others:
            table["f0"][other] = [code_jobs[(other, vpp)].result()["frequency"] + shift
                                  for vpp, shift in zip(AMPLITUDES_VPP, table["shift"])]
    return table


def print_parameters(table):
    for row in table["rows"]:
        tag = round(row["vpp"] * 1000)
        print(f"model_f0_{tag}_ghz = {row['f0'] / 1e9:.6g}")
        print(f"model_f0_free_{tag}_ghz = {row['f0_free'] / 1e9:.6g}")
        print(f"model_psi_{tag}_deg = {row['psi']:.6g}")
        print(f"model_c1_{tag} = {row['c1']:.6g}")
        print(f"model_c3_{tag} = {row['c3']:.6g}")
        print(f"model_q_{tag} = {row['q']:.6g}")
        print(f"model_k_{tag} = {row['k']:.6g}")
        print(f"model_i0_{tag}_ma = {1e3 * row['i0']:.6g}")
        print(f"model_i2_{tag}_ma = {1e3 * row['i2']:.6g}")
        print(f"model_tank_{tag}_mv = {1e3 * row['amplitude']:.6g}")
        print(f"model_c_{tag}_ff = {1e15 * row['c']:.6g}")
    half_range = [row["f0"] / row["q"] * row["k"] / math.sqrt(1 - row["k"] ** 2) for row in table["rows"] if row["k"] < 1]
    if len(half_range) == len(table["rows"]):
        print(f"model_half_range_400_mhz = {half_range[-1] / 1e6:.6g}")


def write_parameters(table, path, corner_name, source):
    """Write the model's table as the include that model/ilfd_model.sv reads."""
    lines = [f"// ILFD model parameters at {corner_name}",
             f"// Generated by bench/model_params.py from block runs on {source}; regenerate, do not edit.",
             "",
             *(["// f0 was run at the trimmed code only, and the other codes repeat it; use make params for every code.", ""]
               if len(table["f0"]) < 8 else []),
             "task automatic load_params;",
             f"  AMP_COUNT = {len(table['amplitudes'])};"]
    for index, vpp in enumerate(table["amplitudes"]):
        lines.append(f"  AMP_VPP[{index}] = {vpp:.4f}; Q[{index}] = {table['q'][index]:.6f}; K[{index}] = {table['k'][index]:.6f};")
    trimmed = table["code"]
    for code in range(8):
        values = table["f0"].get(code, table["f0"][trimmed])
        lines.append("  " + " ".join(f"F0_HZ[{code}][{index}] = {frequency:.6e};" for index, frequency in enumerate(values)))
    lines += ["endtask", ""]
    path.write_text("\n".join(lines))


def trimmed_code(corner):
    """Trim once in a locked centre run at 400 mVpp, which also serves the table."""
    found = corner.locked("centre", 0.4, -1)
    return int(round(value(found["text"], "trim_code"))), found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner_name = os.environ.get("SIGNOFF_CORNER", "unnamed")
    all_codes = os.environ.get("SIGNOFF_MODEL_CODES", "trimmed") == "all"
    print(f"model parameters at {corner_name}", flush=True)
    corner = Corner(folder)
    code, centre = trimmed_code(corner)
    print(f"trim_code = {code}")
    with ThreadPoolExecutor(max_workers=4) as pool:
        table = parameters(corner, code, pool, locked_400=centre, all_codes=all_codes)
    print_parameters(table)
    source = "the extracted core" if "extracted" in Path(os.environ["SIGNOFF_NETLIST"]).read_text()[:2000] else "the schematic"
    path = folder / f"ilfd_params_{corner_name}.svh"
    write_parameters(table, path, corner_name, source)

    # lock the model at the band's ends and centre
    binary = compile_model(folder, path)
    for frequency, name in DRIFT_NAMES.items():
        crossings, end_time = model_run(binary, frequency, 0.4, code)
        print(f"{name} = {drift_deg(crossings, frequency, end_time):.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SimulationFailed as error:
        print(f"model_params: {error}", file=sys.stderr)
        sys.exit(1)
