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

from spice_run import SimulationFailed, read_wave, run_ngspice, value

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
# forced-tank runs: the core's admittance with the tank held to a sine of set amplitude, against the
# injection's phase (every 30 degrees, then 15 degrees either side of each extreme) and the amplitude
FORCED_NS = 25
# largest transient step, as in the measurement include
TRAN_STEP = "5p"
FORCED_CYCLES = 8
FORCED_PHASES_DEG = tuple(range(0, 360, 30))
FORCED_REFINE_DEG = 15
FORCED_SCALES = (0.3, 0.5, 0.7, 0.9, 1.1)
FORCED_BALANCE_PASSES = 4
CALIBRATION_SOURCE_V = 0.1
COIL_HZ = tuple(1.35e9 + 0.05e9 * step for step in range(11))
# fixture lines that the forced deck keeps: the reference current, the injection's source resistance, the loads
FORCED_FIXTURE_LINES = (".param", "rinj", "cloadp", "cloadn")
# instance path of each cell that may hold the pair's fingers
# cell that holds the pair's fingers, its instance path and its tail net, for each view
PROBED_CELLS = {"ilfd": ("xdut", "xcore_tail"), "ilfd_core": ("xdut.xcore", "tail"), "ilfd_pair": ("xdut.xcore.xpair", "tail")}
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


FORCED_DECK = """* ILFD core with its tank held to a differential sine
.include {header}
.include {netlist}
.include {root}/circuit/ilfd.sp
{fixture_lines}
Vsup vdd 0 {{vdd}}
Ibias vdd ibias DC {{ibias_source}}
Vcode0 code0 0 {{vdd*{bit0}}}
Vcode1 code1 0 {{vdd*{bit1}}}
Vcode2 code2 0 {{vdd*{bit2}}}
Vinj inj_drive 0 SIN(0 {source:.6e} {injection:.9e} 0 0 {phase:.4f})
Xdut vdd 0 inj ibias code0 code1 code2 tankp tankn outp outn ilfd
Vtankp tankp 0 SIN({{vdd}} {half:.6e} {frequency:.9e} 0 0 90)
Vtankn tankn 0 SIN({{vdd}} {half:.6e} {frequency:.9e} 0 0 -90)
.control
tran {step} {stop}n 0 {step}
set wr_singlescale
set wr_vecnames
wrdata {wave} v(tankp) v(tankn) v(inj) i(vtankp) i(vtankn)
.endc
.end
"""


# netlist with each pair device's source current brought out

def probe_pair(netlist):
    """Return the netlist with a 0 V source from each pair device's sources to the tail, and the
    subcircuit path of those sources.

    Fingers whose gate is tankn (drain at tankp) are device a, those whose gate is tankp are device b.
    The flat extracted divider holds the fingers in ilfd, the extracted core in ilfd_core and the
    schematic in ilfd_pair."""
    out, moved, inside, where = [], 0, None, None
    for line in netlist.splitlines():
        words = line.split()
        lowered = [word.lower() for word in words]
        if lowered[:1] == [".subckt"] and len(lowered) > 1 and lowered[1] in PROBED_CELLS:
            inside = lowered[1]
        elif lowered[:1] == [".ends"] and inside:
            if inside == where:
                tail = PROBED_CELLS[inside][1]
                out.append(f"{PAIR_PROBES[0]} src_a {tail} 0")
                out.append(f"{PAIR_PROBES[1]} src_b {tail} 0")
            inside = None
        elif inside and lowered and lowered[0].startswith("x") and any("nfet_01v8" in word for word in lowered) and len(words) >= 6:
            drain, gate, source = lowered[1:4]
            tail = PROBED_CELLS[inside][1]
            if gate in ("tankp", "tankn") and tail in (drain, source) and drain != source:
                words[1 if drain == tail else 3] = "src_a" if gate == "tankn" else "src_b"
                moved += 1
                if where not in (None, inside):
                    raise SimulationFailed("pair devices were found in two cells")
                where = inside
                line = " ".join(words)
        out.append(line)
    if moved == 0:
        raise SimulationFailed("no pair device was found on the tail node")
    return "\n".join(out) + "\n", moved, PROBED_CELLS[where][0]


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


def tank_harmonics(columns, probes, cycles, frequency=None):
    """Tank frequency and differential amplitude, and the pair's mean and differential currents.

    The pair's differential current (ib - ia) / 2, against the tank's phase, is the current that it
    drives into the tank's differential port."""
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
    drive = phasor(times, difference, frequency, start, stop) / unit / 2
    return {"frequency": frequency, "amplitude": abs(fundamental), "dc": mean(times, total, start, stop),
            "drive": drive}


# lock window from forced-tank runs

def interpolate(table, frequency, column):
    """Linear interpolation of a (frequency, conductance, susceptance) table sorted by frequency."""
    for low, high in zip(table, table[1:]):
        if low[0] <= frequency <= high[0]:
            share = (frequency - low[0]) / (high[0] - low[0])
            return low[column] + share * (high[column] - low[column])
    raise SimulationFailed(f"{frequency / 1e9:.4f} GHz is outside the inductor's table")


def balance(points, run_frequency, coil):
    """Output frequency and tank amplitude at which the core, at one injection phase, sustains the tank.

    points are (amplitude, G, B) of the core's differential admittance, held at run_frequency, at
    rising amplitudes. The amplitude is where the core's in-phase current G V cancels the inductor's
    loss, taken between the two points that straddle it; the frequency is where B, as a capacitance,
    cancels the inductor's susceptance. Returns None where no amplitude of the table balances."""
    # An inductor's susceptance times frequency is nearly flat, so that is what is interpolated.
    scaled = [(frequency, conductance, frequency * susceptance) for frequency, conductance, susceptance in coil]

    def coil_b(frequency):
        return interpolate(scaled, frequency, 2) / frequency

    frequency = run_frequency
    found = None
    for _ in range(FORCED_BALANCE_PASSES):
        loss = interpolate(coil, frequency, 1)
        found = None
        for (v1, g1, b1), (v2, g2, b2) in zip(points, points[1:]):
            h1, h2 = (g1 + loss) * v1, (g2 + loss) * v2
            if h1 == h2 or h1 * h2 > 0:
                continue
            share = h1 / (h1 - h2)
            found = (v1 + share * (v2 - v1), b1 + share * (b2 - b1))
            break
        if found is None:
            return None
        low, high = coil[0][0], coil[-1][0]
        if not (found[1] * low / run_frequency + coil_b(low) < 0 < found[1] * high / run_frequency + coil_b(high)):
            raise SimulationFailed(f"the core's susceptance {found[1]:.4g} S resonates outside the inductor's table")
        for _ in range(60):
            middle = (low + high) / 2
            if found[1] * middle / run_frequency + coil_b(middle) > 0:
                high = middle
            else:
                low = middle
        frequency = (low + high) / 2
    return frequency, found[0]


def extreme(curve, phase, sign):
    """The curve's extreme near phase (sign 1 for a maximum, -1 for a minimum), by a parabola through
    the phase and its neighbours at FORCED_REFINE_DEG, or the best of the three where a neighbour is missing
    or the parabola's vertex lies beyond them."""
    step = FORCED_REFINE_DEG
    middle = curve[phase % 360]
    before, after = curve.get((phase - step) % 360), curve.get((phase + step) % 360)
    if before is None or after is None:
        return middle
    bend = before - 2 * middle + after
    if sign * bend >= 0:
        return sign * max(sign * before, sign * middle, sign * after)
    offset = (before - after) / (2 * bend)
    # A vertex beyond the neighbours is an extrapolation of a nearly straight trio, as where the curve runs
    # into phases that no longer sustain the tank, so the best point itself is kept.
    if abs(offset) > 1:
        return sign * max(sign * before, sign * middle, sign * after)
    return middle - (before - after) * offset / 4


def window(curve):
    """Lowest and highest output frequency of a curve {phase in degrees: frequency or None}, each from
    a parabola through its extreme and the neighbours either side."""
    found = {phase: frequency for phase, frequency in curve.items() if frequency is not None}
    if len(found) < 3:
        raise SimulationFailed(f"only {len(found)} injection phases sustain the tank")
    low_phase = min(found, key=found.get)
    high_phase = max(found, key=found.get)
    return extreme(found, low_phase, -1), extreme(found, high_phase, 1), low_phase, high_phase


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
        kept = [line for line in FIXTURE.read_text().splitlines() if line.split()[:1]
                and line.split()[0].lower() in FORCED_FIXTURE_LINES]
        if len(kept) != len(FORCED_FIXTURE_LINES):
            raise SimulationFailed(f"the fixture holds {len(kept)} of the {len(FORCED_FIXTURE_LINES)} lines that the forced runs keep")
        self.fixture_lines = "\n".join(kept)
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
        print(f"  {label}: pair current {1e3 * found['dc']:.4f} mA, "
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

    def forced(self, label, code, amplitude, frequency, source, phase):
        """Differential admittance of the core with its tank held to amplitude cos(2 pi frequency t),
        the injection's source at phase degrees against the square of that, and the pin's amplitude."""
        wave = self.folder / f"{label}.wave"
        wave.unlink(missing_ok=True)
        bits = [(code >> bit) & 1 for bit in range(3)]
        run_ngspice(self.folder, label, FORCED_DECK.format(
            header=self.header, netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT, fixture_lines=self.fixture_lines,
            bit0=bits[0], bit1=bits[1], bit2=bits[2], source=source, injection=2 * frequency, phase=phase,
            half=amplitude / 2, frequency=frequency, stop=FORCED_NS, step=TRAN_STEP, wave=wave))
        columns = read_wave(wave)
        times = columns["time"]
        # a source's current flows from the circuit into its positive node, so the core takes its negative
        into_core = [(b - a) / 2 for a, b in zip(columns["i(vtankp)"], columns["i(vtankn)"])]
        tank = [p - n for p, n in zip(columns["v(tankp)"], columns["v(tankn)"])]
        stop = times[-1]
        start = stop - FORCED_CYCLES / frequency
        held = phasor(times, tank, frequency, start, stop)
        if not abs(held) > 0:
            raise SimulationFailed(f"{label}: the tank is not held")
        pin = 2 * abs(phasor(times, columns["v(inj)"], 2 * frequency, start, stop))
        return phasor(times, into_core, frequency, start, stop) / held, pin

    def coil_table(self):
        """The inductor's differential conductance and susceptance over COIL_HZ."""
        table = []
        for index, frequency in enumerate(COIL_HZ):
            text = run_ngspice(self.folder, f"coil_table_{index}", COIL_DECK.format(root=ROOT, frequency=frequency))
            table.append((frequency, value(text, "coil_g"), value(text, "coil_b")))
        return table

    def coil_capacitance(self, frequency, label):
        """Differential tank capacitance that resonates the inductor at frequency."""
        text = run_ngspice(self.folder, label, COIL_DECK.format(root=ROOT, frequency=frequency))
        susceptance = value(text, "coil_b")
        if not susceptance < 0:
            raise SimulationFailed(f"the inductor's susceptance {susceptance} is not inductive")
        return -susceptance / (2 * math.pi * frequency)


def forced_windows(corner, code, locked, coil, pool):
    """Output-frequency lock window at each amplitude, from the core's admittance with its tank forced.

    The tank is held to a sine at amplitudes FORCED_SCALES of the locked run's own, and the injection
    swept in phase. At each phase, balance() gives the amplitude and frequency at which the core
    would sustain the tank, and the lowest and highest of those are the window. A first pass holds
    the tank at half the centre frequency; a second reruns the two extreme phases, and those
    FORCED_REFINE_DEG either side, at the frequency found for the extreme."""
    half_centre = CENTRE_HZ / 2
    calibrations = {vpp: pool.submit(corner.forced, f"forced_{round(vpp * 1000)}_cal", code, held["amplitude"],
                                     half_centre, CALIBRATION_SOURCE_V, 0.0) for vpp, held in locked.items()}
    # One source amplitude an amplitude, as in the transistor benches: it gives the stated pin with the
    # tank at its locked amplitude, and the pin then moves with the core's load at other phases and amplitudes.
    sources = {}
    for vpp, job in calibrations.items():
        pin = job.result()[1]
        if not pin > 0:
            raise SimulationFailed(f"the forced calibration run at {vpp} Vpp sees no injection at the pin")
        sources[vpp] = CALIBRATION_SOURCE_V * vpp / pin

    def grid(vpp, phases, frequencies, tag):
        held = locked[vpp]["amplitude"]
        return {(phase, scale): pool.submit(corner.forced, f"forced_{round(vpp * 1000)}_{tag}{phase}_{round(scale * 100)}",
                                            code, held * scale, frequencies[phase], sources[vpp], phase)
                for phase in phases for scale in FORCED_SCALES}

    def curve(vpp, jobs, phases, frequencies):
        found, pins = {}, []
        for phase in phases:
            points = []
            for scale in FORCED_SCALES:
                admittance, pin = jobs[(phase, scale)].result()
                pins.append(pin)
                points.append((locked[vpp]["amplitude"] * scale, admittance.real, admittance.imag))
            solved = balance(points, frequencies[phase], coil)
            found[phase] = None if solved is None else solved[0]
        print(f"  forced runs at {1000 * vpp:.0f} mVpp: pin {1000 * min(pins):.1f} to {1000 * max(pins):.1f} mVpp, "
              f"{sum(value is not None for value in found.values())} of {len(found)} phases sustain the tank", flush=True)
        return found

    first_frequencies = {phase: half_centre for phase in FORCED_PHASES_DEG}
    first_jobs = {vpp: grid(vpp, FORCED_PHASES_DEG, first_frequencies, "") for vpp in locked}
    first = {vpp: curve(vpp, first_jobs[vpp], FORCED_PHASES_DEG, first_frequencies) for vpp in locked}
    print(f"  forced runs: first pass done, {len(first_jobs) * len(FORCED_PHASES_DEG) * len(FORCED_SCALES)} runs", flush=True)

    second_plan = {}
    for vpp, found in first.items():
        _, _, low_phase, high_phase = window(found)
        frequencies = {}
        for centre in (low_phase, high_phase):
            for phase in (centre - FORCED_REFINE_DEG, centre, centre + FORCED_REFINE_DEG):
                frequencies[phase % 360] = found[centre]
        second_plan[vpp] = (frequencies, low_phase, high_phase, grid(vpp, list(frequencies), frequencies, "r"))
    windows = {}
    for vpp, (frequencies, low_phase, high_phase, jobs) in second_plan.items():
        refined = curve(vpp, jobs, list(frequencies), frequencies)
        if refined[low_phase] is None or refined[high_phase] is None:
            raise SimulationFailed(f"forced runs at {vpp} Vpp: an extreme phase no longer sustains the tank")
        merged = {phase: frequency for phase, frequency in refined.items() if frequency is not None}
        windows[vpp] = (extreme(merged, low_phase, -1), extreme(merged, high_phase, 1), low_phase, high_phase)
        print(f"  forced window at {1000 * vpp:.0f} mVpp: {2 * windows[vpp][0] / 1e9:.4f} to "
              f"{2 * windows[vpp][1] / 1e9:.4f} GHz at the input", flush=True)
    return windows


def parameters(corner, code, pool, locked_400=None, all_codes=False):
    """f0, Q and K at each amplitude at the trimmed code, and f0 at every code when asked."""
    jobs = {vpp: pool.submit(corner.locked, f"locked_{round(vpp * 1000)}", vpp, code)
            for vpp in AMPLITUDES_VPP if not (locked_400 and vpp == 0.4)}
    nominal = pool.submit(corner.free, "free_nominal", code, 1.0)
    coil_job = pool.submit(corner.coil_table)
    locked = {vpp: job.result() for vpp, job in jobs.items()}
    if locked_400:
        locked[0.4] = locked_400
    base = nominal.result()
    free_jobs = {vpp: pool.submit(corner.free_at_current, f"free_{round(vpp * 1000)}", code, locked[vpp]["dc"],
                                  locked[vpp]["dc"] / base["dc"]) for vpp in AMPLITUDES_VPP}
    windows = forced_windows(corner, code, locked, coil_job.result(), pool)
    free = {vpp: job.result() for vpp, job in free_jobs.items()}

    table = {"code": code, "amplitudes": list(AMPLITUDES_VPP), "f0": {}, "q": [], "k": [], "rows": [], "shift": []}
    for vpp in AMPLITUDES_VPP:
        held, running = locked[vpp], free[vpp]
        capacitance = corner.coil_capacitance(running["frequency"], f"coil_{round(vpp * 1000)}")
        omega = 2 * math.pi * running["frequency"]

        # loaded Q: the pair's in-phase drive of the free-running tank is its loss current
        quality = omega * capacitance * running["amplitude"] / running["drive"].real

        # centre and K from the forced window: the strong-injection half-range (f0 / 2Q) K / sqrt(1 - K^2)
        # of the output equals the window's half-width
        low, high, low_phase, high_phase = windows[vpp]
        centre = (low + high) / 2
        reach = 2 * quality * (high - low) / 2 / centre
        ratio = reach / math.sqrt(1 + reach ** 2)
        table["shift"].append(centre - running["frequency"])
        table["q"].append(quality)
        table["k"].append(ratio)
        table["rows"].append({"vpp": vpp, "f0": centre, "f0_free": running["frequency"], "q": quality, "k": ratio,
                              "i0": held["dc"], "amplitude": running["amplitude"], "locked": held["amplitude"],
                              "c": capacitance, "scale": running["scale"], "low": 2 * low, "high": 2 * high,
                              "low_phase": low_phase, "high_phase": high_phase})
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
        print(f"model_forced_low_{tag}_ghz = {row['low'] / 1e9:.6g}")
        print(f"model_forced_high_{tag}_ghz = {row['high'] / 1e9:.6g}")
        print(f"model_forced_low_phase_{tag}_deg = {row['low_phase']}")
        print(f"model_forced_high_phase_{tag}_deg = {row['high_phase']}")
        print(f"model_q_{tag} = {row['q']:.6g}")
        print(f"model_k_{tag} = {row['k']:.6g}")
        print(f"model_i0_{tag}_ma = {1e3 * row['i0']:.6g}")
        print(f"model_tank_{tag}_mv = {1e3 * row['amplitude']:.6g}")
        print(f"model_locked_tank_{tag}_mv = {1e3 * row['locked']:.6g}")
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


def netlist_source(head):
    """What the block runs simulated, from the head of signoff's netlist: '* ilfd, extracted by Magic'."""
    found = re.search(r"(?m)^\*\s*(\w+), extracted", head)
    if not found:
        return "the schematic"
    return {"ilfd": "the extracted divider", "ilfd_core": "the extracted core"}.get(found[1], f"the extracted {found[1]}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner_name = os.environ.get("SIGNOFF_CORNER", "unnamed")
    # model_codes = 8 (a number, since signoff passes it to ngspice as a parameter too) runs every code
    codes = os.environ.get("SIGNOFF_MODEL_CODES")
    if codes is not None and codes.strip() not in ("8", "8.0"):
        raise SimulationFailed(f"model_codes = {codes}: only 8, every code, is known")
    all_codes = codes is not None
    print(f"model parameters at {corner_name}", flush=True)
    corner = Corner(folder)
    code, centre = trimmed_code(corner)
    print(f"trim_code = {code}")
    with ThreadPoolExecutor(max_workers=4) as pool:
        table = parameters(corner, code, pool, locked_400=centre, all_codes=all_codes)
    print_parameters(table)
    source = netlist_source(Path(os.environ["SIGNOFF_NETLIST"]).read_text()[:2000])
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
