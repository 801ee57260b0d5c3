#!/usr/bin/env python3
"""ILFD device voltages over a locked run."""

import itertools
import os
import re
import sys
from pathlib import Path

from spice_run import SimulationFailed, read_wave, run_ngspice, value

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "bench" / "ilfd_fixture.inc"
TOP_INSTANCE = "xdut"
CORE_INSTANCE = "xcore"
GROUPS = ("pair", "tail", "switch", "inverter", "buffer", "mirror")
SPARE_GROUP = "other"
MOSFET = re.compile(r"sky130_fd_pr__([np])fet_\w+")
CODES = {"code0", "code1", "code2"}
TANK = {"tankp", "tankn"}
BIAS = {"xbias_vtail", "ibias", "ibuf", "xbias_casr", "xbias_casb", "sink", "0"}
LOCK_LIMIT_DEG = 10.0
DEFAULT_VPP = 0.4
MAX_VPP = 4.0
FAILING_V = 1000.0
POWER_WAVE = "power.wave"
POWER_WINDOW_S = 100e-9
SUPPLY = "i(vsup)"
COILS = ("l.xcoil.lp#branch", "l.xcoil.ln#branch")
REFERENCE = "@ibias[current]"
# The lock bench's power and the wave's own integral differ only by the wave file's rounding.
TOTAL_TOLERANCE = 0.002
LEAKAGE_FLOOR_MW = -0.002

DECK = """* ILFD device voltage run
.include {header}
.include {netlist}
.include {fixture}

.control
compose inj_freq values 3.2e9
let inj_vpp = {vpp}
let run_ns = 300
let startup_run = 0
let preset_code = -1
set ilfd_stress
set ilfd_stress_groups = ( {groups} )
set ilfd_stress_devices = ( )
{devices}
set ilfd_wave = "{wave}"
set ilfd_wave_extra = ( {currents} )
.endc

.include {root}/bench/ilfd_measure.inc

.control
let drift_deg = run_drift
let pin_mvpp = run_pin
let power_mw = run_power
let supply_v = ilfd_vdd
print drift_deg pin_mvpp power_mw supply_v
{figures}
.endc
.end
"""


# netlist reading
# The bench reads the netlist because a plain deck cannot name the nets of both views. ngspice has no test
# for whether a vector exists, and signoff renames schematic nets to the extracted form (xdut.x1.n to
# xdut.x1_n) only under an instance that the deck makes itself, which leaves xdut.xcore.xbank.a0 as it is.

def cards(text):
    """The cards of a SPICE text in lower case, continuations joined, comments dropped."""
    found = []
    for line in text.splitlines():
        line = re.split(r"\s\$\s|;", line)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise SimulationFailed("the netlist begins with a continuation line")
            found[-1] += " " + line[1:]
        else:
            found.append(line)
    return found


def subcircuits(texts):
    """{name: (ports, instance cards)}, keeping the first definition of a name, as ngspice does."""
    found = {}
    for text in texts:
        current = None
        for card in cards(text):
            words = card.split()
            if words[0] == ".subckt":
                if len(words) < 2:
                    raise SimulationFailed(f"a subcircuit has no name: {card}")
                current = (words[1], [word for word in words[2:] if "=" not in word and word != "params:"], [])
            elif words[0] == ".ends":
                if current and current[0] not in found:
                    found[current[0]] = current[1:]
                current = None
            elif current and words[0].startswith("x"):
                current[2].append(words)
    return found


def leaves(cells, name, path, outer):
    """(instance path, model, nets) of every kit device under a subcircuit, nets named as ngspice names them."""
    ports, instances = cells[name]

    def net(local):
        if local in ("0", "gnd"):
            return "0"
        return outer[local] if local in outer else f"{path}.{local}"

    for words in instances:
        head = list(itertools.takewhile(lambda word: "=" not in word, words))
        if len(head) < 3:
            raise SimulationFailed(f"cannot read the instance {' '.join(words)} in {name}")
        instance, nodes, model_name = head[0], head[1:-1], head[-1]
        if model_name in cells:
            inner_ports = cells[model_name][0]
            if len(nodes) != len(inner_ports):
                raise SimulationFailed(f"{instance} in {name} has {len(nodes)} nodes where {model_name} has {len(inner_ports)} ports")
            yield from leaves(cells, model_name, f"{path}.{instance}", dict(zip(inner_ports, map(net, nodes))))
        else:
            yield f"{path}.{instance}", model_name, [net(node) for node in nodes]


def fixture_texts():
    """The fixture's own cards and the files that it includes, in its order."""
    text = FIXTURE.read_text()
    included = []
    for card in cards(text):
        match = re.match(r"\.inc\w*\s+['\"]?([^'\"\s]+)", card)
        if match:
            included.append((FIXTURE.parent / match[1]).read_text())
    return text, included


def devices(netlist_text):
    """Every MOSFET of the divider as (group, n or p, drain, gate, source), with the nets as ngspice names them."""
    return [device[2:] for device in mosfets(netlist_text)]


def mosfets(netlist_text):
    """Every MOSFET of the divider as (instance path, model, group, n or p, drain, gate, source)."""
    fixture, included = fixture_texts()
    cells = subcircuits([netlist_text, *included])
    top = [card.split() for card in cards(fixture) if card.split()[0] == TOP_INSTANCE]
    if len(top) != 1:
        raise SimulationFailed(f"the fixture holds {len(top)} instances named {TOP_INSTANCE}")
    words = list(itertools.takewhile(lambda word: "=" not in word, top[0]))
    nodes, cell = words[1:-1], words[-1]
    if cell not in cells or len(cells[cell][0]) != len(nodes):
        raise SimulationFailed(f"the fixture's {TOP_INSTANCE} does not match a subcircuit {cell}")
    outer = {port: "0" if node in ("0", "gnd") else node for port, node in zip(cells[cell][0], nodes)}
    found = []
    for instance, model_name, nets in leaves(cells, cell, TOP_INSTANCE, outer):
        kind = MOSFET.fullmatch(model_name)
        if not kind:
            continue
        if len(nets) != 4:
            raise SimulationFailed(f"the MOSFET {instance} has {len(nets)} nodes, not 4")
        drain, gate, source = nets[:3]
        found.append((instance, model_name, group(drain, gate, source), kind[1], drain, gate, source))
    if not found:
        raise SimulationFailed("the netlist holds no MOSFET")
    return found


# device groups

def local(net):
    """A net as the core names it, with the schematic's hierarchy flattened as the extracted core has it."""
    for prefix in (f"{TOP_INSTANCE}.{CORE_INSTANCE}.", f"{TOP_INSTANCE}."):
        if net.startswith(prefix):
            net = net[len(prefix):].replace(".", "_")
            break
    # A divider extracted flat names the core's nets by their path, as xcore_tail.
    if net.startswith(f"{CORE_INSTANCE}_"):
        net = net[len(CORE_INSTANCE) + 1:]
    return net


def group(drain, gate, source):
    """The group of a device from the nets on its terminals, the same in the schematic and the extracted core."""
    drain, gate, source = local(drain), local(gate), local(source)
    channel = {drain, source}
    if drain == gate == source:
        return SPARE_GROUP
    if gate in CODES and all(re.fullmatch(r"xbank_[ab]\d", net) for net in channel):
        return "switch"
    if gate in CODES and any(re.fullmatch(r"xbank_off\d", net) for net in channel):
        return "inverter"
    if gate in TANK and "tail" in channel and channel <= TANK | {"tail"}:
        return "pair"
    if gate in TANK and channel <= {"outp", "outn", "ibuf"}:
        return "buffer"
    if gate == "xinject_gate" and channel == {"tail", "sink"}:
        return "tail"
    if {drain, gate, source} <= BIAS:
        return "mirror"
    return SPARE_GROUP


def distinct(found):
    """One device of each set of fingers that share their group, type, gate and channel nets."""
    kept = {}
    for device in found:
        name, kind, drain, gate, source = device
        kept.setdefault((name, kind, gate, frozenset((drain, source))), device)
    return list(kept.values())


# power by block

def buffer_currents(found):
    """The drain current vectors of the buffer pair's fingers."""
    # ngspice gives id in the device's own orientation, so a finger drawn either way round reads positive.
    return [f"@m.{instance}.m{model_name}[id]" for instance, model_name, name, *_ in found if name == "buffer"]


def window_mw(columns, name, supply_v, sign=1.0):
    """Mean power of one supply current over the last 100 ns, weighted as the lock bench weighs it."""
    if name not in columns:
        raise SimulationFailed(f"the power wave has no column {name}")
    times, wave = columns["time"], columns[name]
    start = times[-1] - POWER_WINDOW_S
    charge = sum((wave[index - 1] + wave[index]) / 2 * (times[index] - times[index - 1])
                 for index in range(1, len(times)) if times[index - 1] >= start)
    return 1000 * supply_v * sign * charge / POWER_WINDOW_S


def block_powers(columns, supply_v, total_mw, buffer_names):
    """Power of each block in mW, with the switch bias and leakage as what the total leaves."""
    if not supply_v > 0 or not total_mw > 0:
        raise SimulationFailed(f"a supply of {supply_v} V and a total of {total_mw} mW cannot be split")
    if not buffer_names:
        raise SimulationFailed("the netlist holds no device of the buffer pair")
    wave_mw = window_mw(columns, SUPPLY, supply_v, -1.0)
    if abs(wave_mw - total_mw) > TOTAL_TOLERANCE * total_mw:
        raise SimulationFailed(f"the power wave gives {wave_mw:.6g} mW where the run gave {total_mw:.6g} mW")
    blocks = {
        "core": sum(window_mw(columns, name, supply_v) for name in COILS),
        "bias": window_mw(columns, REFERENCE, supply_v),
        "buffer": sum(window_mw(columns, name, supply_v) for name in buffer_names),
    }
    blocks["switch_bias_and_leakage"] = total_mw - sum(blocks.values())
    if blocks["switch_bias_and_leakage"] < LEAKAGE_FLOOR_MW:
        raise SimulationFailed(f"the blocks draw {total_mw - blocks['switch_bias_and_leakage']:.6g} mW, "
                               f"more than the supply's {total_mw:.6g} mW")
    blocks["total"] = total_mw
    return blocks


def report_power(blocks):
    for name, figure in blocks.items():
        share = 100 * figure / blocks["total"]
        print(f"power: {name:<24} {figure:9.4f} mW {share:6.1f} %")
    for name, figure in blocks.items():
        print(f"{name}_mw = {figure:.6g}")


# run

def drive_vpp(environ):
    """The pin amplitude in Vpp: 0.4 for the rows, higher for the absolute maximum rating (--at stress_vpp=...)."""
    text = environ.get("SIGNOFF_STRESS_VPP", str(DEFAULT_VPP))
    try:
        vpp = float(text)
    except ValueError:
        raise SimulationFailed(f"stress_vpp {text!r} is not a number") from None
    if not 0 < vpp <= MAX_VPP:
        raise SimulationFailed(f"stress_vpp {text} is not a pin amplitude between 0 and {MAX_VPP} Vpp")
    return vpp


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    vpp = drive_vpp(os.environ)
    print(f"stress_vpp = {vpp:.6g}")
    found = mosfets(netlist.read_text())
    counts = {name: sum(device[2] == name for device in found) for name in (*GROUPS, SPARE_GROUP)}
    print(f"stress at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}: {len(found)} MOSFETs in {netlist.name}, "
          + ", ".join(f"{count} {name}" for name, count in counts.items()), flush=True)

    # A named group with no device goes to the include, which fails it; an empty spare group has nothing to fail.
    groups = [*GROUPS, SPARE_GROUP] if counts[SPARE_GROUP] else list(GROUPS)
    lines = [f"set ilfd_stress_devices = ( $ilfd_stress_devices {' '.join(device)} )"
             for device in distinct([device[2:] for device in found])]
    figures = []
    for index, name in enumerate(groups):
        for quantity in ("gd", "gs", "ds"):
            figures.append(f"let {name}_v{quantity} = vecmax(stress_{quantity} * (vector({len(groups)}) eq {index}))")
        figures.append(f"print {name}_vgd {name}_vgs {name}_vds")

    # save the supply current of each block
    buffer_names = buffer_currents(found)
    currents = [SUPPLY, *COILS, REFERENCE, *buffer_names]
    (folder / POWER_WAVE).unlink(missing_ok=True)
    text = run_ngspice(folder, "stress", DECK.format(
        header=os.environ["SIGNOFF_HEADER"], netlist=netlist, fixture=FIXTURE, root=ROOT, groups=" ".join(groups), vpp=vpp,
        devices="\n".join(lines), wave=POWER_WAVE, currents=" ".join(currents), figures="\n".join(figures)))
    report(text, groups, counts)

    # The voltage rows stand on their own, so a power split that cannot be made is reported and not failed.
    try:
        blocks = block_powers(read_wave(folder / POWER_WAVE), value(text, "supply_v"),
                              value(text, "power_mw"), buffer_names)
    except SimulationFailed as error:
        print(f"power by block failed: {error}")
    else:
        report_power(blocks)
    return 0


def report(text, groups, counts):
    """Print each group's three figures from the run's log, and the largest of them as the group's figure."""
    for name in ("trim_code", "drift_deg", "pin_mvpp"):
        print(f"{name} = {value(text, name):.6g}")
    for line in text.splitlines():
        if line.startswith("stress:"):
            print(line)
    locked = value(text, "drift_deg") < LOCK_LIMIT_DEG
    if not locked:
        print("the run did not lock, so its voltages are not a locked run's and every group fails")
    for name in groups:
        values = [value(text, f"{name}_v{quantity}") if locked else FAILING_V for quantity in ("gd", "gs", "ds")]
        for quantity, figure in zip(("gd", "gs", "ds"), values):
            print(f"{name}_v{quantity} = {figure:.6g}")
        print(f"{name}_v = {max(values):.6g}")
        print(f"{name}_devices = {counts[name]}")
    if SPARE_GROUP not in groups:
        print(f"every MOSFET is in a named group, so the {SPARE_GROUP} group is empty")
        figure = 0 if locked else FAILING_V
        for quantity in ("gd", "gs", "ds"):
            print(f"{SPARE_GROUP}_v{quantity} = {figure:.6g}")
        print(f"{SPARE_GROUP}_v = {figure:.6g}")
        print(f"{SPARE_GROUP}_devices = 0")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SimulationFailed as error:
        print(f"stress: {error}", file=sys.stderr)
        sys.exit(1)
