#!/usr/bin/env python3
"""ILFD phase noise estimate."""

import math
import os
import re
import sys
from pathlib import Path

import spice_run
import stress

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "bench" / "ilfd_fixture.inc"
NOISE_RAW = "noise.raw"
EDGES_DEFAULT = ROOT / "build" / "risk"
EDGES_VPP_MV = 400
BOLTZMANN = 1.380649e-23
OFFSETS_HZ = (1e6, 1e7)
POLY_PREFIX = "onoise_r.xdut."
COIL_SOURCES = ("onoise_r.xcoil.rp", "onoise_r.xcoil.rn")
COMPONENTS = ("_thermal", "_1overf")

DECK = """* ILFD phase noise run
.include {header}
.include {netlist}
.include {fixture}

* test current into tankp and out of tankn, open in every transient
Itank tankn tankp DC 0 AC 1

.control
compose inj_freq values 3.2e9
let inj_vpp = 0.4
let run_ns = 300
let startup_run = 0
let preset_code = -1
.endc

.include {root}/bench/ilfd_measure.inc

.control
* quiet bias at the trimmed code, no injection
alter @vinj[sin] = [ 0 0 3.2e9 0 ]
alter @iphase[sin] = [ 0 0 3.2e9 0 ]
alter @vseed[pwl] = [ 0 0 1 0 ]
alter @vsup[pwl] = [ 0 $&ilfd_vdd 1 $&ilfd_vdd ]
alter @ibias[pwl] = [ 0 $&ilfd_ibias 1 $&ilfd_ibias ]

* The include's save list would leave .noise with nothing to save, so it is cleared first.
* KLU breaks .noise, so the default solver is named.
delete all
option sparse
op
setplot const
let pair_gm_s = 0
{gm}
let kelvin = @r.xcoil.rp[temp] + 273.15
let f0_ghz = trim_f0_ghz
let amplitude_mv = trim_amplitude_mv
let settled = trim_was_settled
print f0_ghz amplitude_mv settled pair_gm_s kelvin

* noise current across the tank, referred to the test source, with every source's share
noise v(tankp,tankn) itank lin 101 1e9 2e9 1
setplot noise1
set filetype = ascii
write {raw}
setplot const

* tank admittance through the same test source, at the first rising zero of its susceptance
let tank_found = 0
let tank_cap_f = 0
let tank_res_hz = 0
let tank_g_s = 0
ac lin 401 1.2e9 2.0e9
let y = 1 / (v(tankp) - v(tankn))
let g = real(y)
let b = imag(y)
let f = real(frequency)
let points = length(f)
let last = points - 1
let before = points - 2
let ba = b[0,$&before]
let bb = b[1,$&last]
let ga = g[0,$&before]
let gb = g[1,$&last]
let fa = f[0,$&before]
let fb = f[1,$&last]
let rising = (ba lt 0) and (bb ge 0)
if vecmax(rising) gt 0
  let index = vector(points - 1)
  let at = vecmin(index * rising + points * (1 - rising))
  let frac = -ba[$&at] / (bb[$&at] - ba[$&at])
  let res = fa[$&at] + frac * (fb[$&at] - fa[$&at])
  let cap = (bb[$&at] - ba[$&at]) / (2 * 2 * pi * (fb[$&at] - fa[$&at]))
  let conductance = ga[$&at] + frac * (gb[$&at] - ga[$&at])
  set tank_seen = "1"
  set tank_cap = "$&cap"
  set tank_res = "$&res"
  set tank_g = "$&conductance"
end
setplot const
if $?tank_seen
  let tank_found = 1
  let tank_cap_f = $tank_cap
  let tank_res_hz = $tank_res
  let tank_g_s = $tank_g
end
print tank_found tank_cap_f tank_res_hz tank_g_s
.endc
.end
"""


SimulationFailed = spice_run.SimulationFailed


# pair transconductance

def pair_gm_lines(netlist_text):
    """ngspice lines that add the gm of every pair finger driven from tankn, the schematic's XMp."""
    # ngspice gives gm in the device's own orientation, so a finger drawn either way round adds positive.
    names = [f"@m.{instance}.m{model_name}[gm]" for instance, model_name, name, _, _, gate, _
             in stress.mosfets(netlist_text) if name == "pair" and stress.local(gate) == "tankn"]
    if not names:
        raise SimulationFailed("no pair device is driven from tankn")
    return [f"let pair_gm_s = pair_gm_s + {name}" for name in names]


# noise file

def read_raw(path):
    """Real vectors of an ASCII rawfile as {name: values}."""
    if not path.is_file():
        raise SimulationFailed(f"no noise file {path}")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise SimulationFailed(f"{path} is not an ASCII rawfile") from None
    names = [line.split()[1] for line in lines[start:start + count]]
    numbers = []
    for line in lines[values:]:
        fields = line.split()
        if not fields:
            continue
        try:
            numbers.append(float(fields[-1]))
        except ValueError:
            raise SimulationFailed(f"{path} holds the value {fields[-1]}") from None
    if len(names) != count or len(numbers) != count * points:
        raise SimulationFailed(f"{path} holds {len(numbers)} values where {count} vectors of {points} points need {count * points}")
    return {name: numbers[index::count] for index, name in enumerate(names)}


def at_frequency(vectors, f0):
    """In2 across the tank at f0, and the poly resistors' and the coil's shares of the output noise in %."""
    for name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if name not in vectors:
            raise SimulationFailed(f"the noise file has no {name}")
    frequency = vectors["frequency"]
    if not frequency[0] <= f0 <= frequency[-1]:
        raise SimulationFailed(f"f0 of {f0:.6g} Hz lies outside the noise sweep")
    slot = min(max(index for index in range(len(frequency)) if frequency[index] <= f0), len(frequency) - 2)
    share = (f0 - frequency[slot]) / (frequency[slot + 1] - frequency[slot])
    density = vectors["inoise_spectrum"]
    in2 = (1 - share) * density[slot] ** 2 + share * density[slot + 1] ** 2

    # shares at the nearer sweep point
    near = slot + round(share)
    total = vectors["onoise_spectrum"][near] ** 2
    # ngspice writes each resistor's total and its thermal and flicker parts, so only the totals are added.
    poly = sum(values[near] ** 2 for name, values in vectors.items()
               if name.startswith(POLY_PREFIX) and not name.endswith(COMPONENTS))
    missing = [name for name in COIL_SOURCES if name not in vectors]
    if missing:
        raise SimulationFailed(f"the noise file has no {', '.join(missing)}")
    coil = sum(vectors[name][near] ** 2 for name in COIL_SOURCES)
    if not total > 0:
        raise SimulationFailed("the tank makes no noise")
    return in2, 100 * poly / total, 100 * coil / total


# lock window

def lock_half_range(folder, corner):
    """Output-referred half-range of the 400 mVpp lock window in Hz, from an edges run at this corner."""
    found = []
    for log in sorted(folder.glob(f"spec/edges/{corner}*/command.log")):
        text = log.read_text()
        if re.search(rf"(?m)^edges at {re.escape(corner)}, {EDGES_VPP_MV} mVpp$", text):
            found.append((log, text))
    if len(found) != 1:
        raise SimulationFailed(f"{len(found)} edges runs at {corner} and {EDGES_VPP_MV} mVpp in {folder}, where one is needed")
    log, text = found[0]
    low, high = spice_run.value(text, "low_ghz"), spice_run.value(text, "high_ghz")
    if not high > low > 0:
        raise SimulationFailed(f"{log} holds no lock window")
    return (high - low) * 1e9 / 4, spice_run.value(text, "trim_code"), log


# Leeson estimate

def estimate(f0, amplitude, in2, tank_cap, tank_res, tank_g, pair_gm, kelvin, half_range):
    """The datasheet's noise figures from the measured tank, with the pair's -gm/2 taken out of its load."""
    loss = tank_g + pair_gm / 2
    if not (f0 > 0 and amplitude > 0 and in2 > 0 and tank_cap > 0 and loss > 0 and half_range > 0):
        raise SimulationFailed("a tank figure is zero or negative")
    figures = {
        "tank_noise_pa": 1e12 * math.sqrt(in2),
        "tank_c_ff": 1e15 * tank_cap,
        "tank_res_ghz": tank_res / 1e9,
        "tank_q": 2 * math.pi * f0 * tank_cap / loss,
        "tank_rp_ohm": 1 / loss,
        "noise_factor": in2 / (loss * 4 * BOLTZMANN * kelvin),
        "lock_half_range_mhz": half_range / 1e6,
    }
    # L(df) = in2 Rp^2 / A^2 (f0 / (2 Q df))^2 = in2 / (A 4 pi C df)^2
    for offset in OFFSETS_HZ:
        label = f"{offset / 1e6:.0f}mhz"
        free = 10 * math.log10(in2 / (amplitude * 4 * math.pi * tank_cap * offset) ** 2)
        figures[f"free_{label}_dbc"] = free
        figures[f"added_{label}_dbc"] = free + 20 * math.log10(offset / half_range)
    return figures


# run

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    edges = Path(os.environ.get("NOISE_EDGES", EDGES_DEFAULT))
    if not edges.is_absolute():
        edges = ROOT / edges
    half_range, edges_code, edges_log = lock_half_range(edges, corner)
    print(f"noise at {corner}: lock half-range {half_range / 1e6:.4g} MHz at code {edges_code:.0f} from {edges_log}", flush=True)

    (folder / NOISE_RAW).unlink(missing_ok=True)
    text = spice_run.run_ngspice(folder, "noise", DECK.format(
        header=os.environ["SIGNOFF_HEADER"], netlist=netlist, fixture=FIXTURE, root=ROOT, raw=NOISE_RAW,
        gm="\n".join(pair_gm_lines(netlist.read_text()))))
    code = spice_run.value(text, "trim_code")
    print(f"noise: trimmed to code {code:.0f}, f0 {spice_run.value(text, 'f0_ghz'):.6g} GHz", flush=True)
    if code != edges_code:
        raise SimulationFailed(f"the run trimmed to code {code:.0f} and the edges run to {edges_code:.0f}")
    if spice_run.value(text, "settled") != 1:
        raise SimulationFailed("the free-running amplitude at the trimmed code had not settled")
    if spice_run.value(text, "tank_found") != 1:
        raise SimulationFailed("the tank's susceptance has no rising zero between 1.2 and 2.0 GHz")

    f0 = spice_run.value(text, "f0_ghz") * 1e9
    in2, poly_pct, coil_pct = at_frequency(read_raw(folder / NOISE_RAW), f0)
    if not poly_pct > 0:
        raise SimulationFailed("the poly resistors make no noise at the tank")
    figures = estimate(f0, spice_run.value(text, "amplitude_mv") / 1000, in2, spice_run.value(text, "tank_cap_f"),
                       spice_run.value(text, "tank_res_hz"), spice_run.value(text, "tank_g_s"),
                       spice_run.value(text, "pair_gm_s"), spice_run.value(text, "kelvin"), half_range)
    figures["poly_share_pct"] = poly_pct
    figures["coil_share_pct"] = coil_pct
    for name, figure in figures.items():
        print(f"{name} = {figure:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SimulationFailed as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
