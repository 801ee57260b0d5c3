#!/usr/bin/env python3
"""Known-answer checks of the stress bench's device groups."""

import contextlib
import io
import math
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import spice_run  # noqa: E402
import stress  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

FLAT = {
    ("pair", "n", "tankp", "tankn", "xdut.xcore.tail"),
    ("pair", "n", "xdut.xcore.tail", "tankp", "tankn"),
    ("pair", "n", "xdut.xcore.tail", "tankn", "tankp"),
    ("tail", "n", "xdut.xcore.sink", "xdut.xcore.xinject_gate", "xdut.xcore.tail"),
    ("mirror", "n", "0", "xdut.xcore.xbias_vtail", "xdut.xcore.sink"),
    ("mirror", "n", "xdut.xcore.xbias_casb", "ibias", "xdut.ibuf"),
    ("switch", "n", "xdut.xcore.xbank_b1", "code1", "xdut.xcore.xbank_a1"),
    ("inverter", "p", "xdut.xcore.xbank_mid", "code1", "xdut.xcore.xbank_off1"),
    ("other", "n", "xdut.xcore.tail", "xdut.xcore.tail", "xdut.xcore.tail"),
    ("other", "n", "xdut.xcore.xbank_off1", "vdd", "xdut.xcore.xbias_casr"),
    ("buffer", "n", "outn", "tankp", "xdut.ibuf"),
}

DIVIDER = {
    ("pair", "n", "tankp", "tankn", "xdut.xcore_tail"),
    ("pair", "n", "xdut.xcore_tail", "tankp", "tankn"),
    ("pair", "n", "xdut.xcore_tail", "tankn", "tankp"),
    ("tail", "n", "xdut.xcore_tail", "xdut.xcore_xinject_gate", "xdut.xcore_sink"),
    ("mirror", "n", "xdut.xcore_sink", "xdut.xcore_xbias_vtail", "0"),
    ("mirror", "n", "xdut.xcore_xbias_casb", "ibias", "xdut.ibuf"),
    ("switch", "n", "xdut.xcore_xbank_b1", "code1", "xdut.xcore_xbank_a1"),
    ("inverter", "p", "xdut.xcore_xbank_mid", "code1", "xdut.xcore_xbank_off1"),
    ("buffer", "n", "outn", "tankp", "xdut.ibuf"),
    ("buffer", "n", "xdut.ibuf", "tankn", "outp"),
}

BUFFER_P = "@m.xdut.xbuffer.xmp.msky130_fd_pr__nfet_01v8[id]"
BUFFER_N = "@m.xdut.xbuffer.xmn.msky130_fd_pr__nfet_01v8[id]"
# 0.3 and 0.2 mA in the coils, 20 uA reference, 0.06 and 0.04 mA in the buffer and 0.01 mA left, at 1.8 V
KNOWN_MW = {"core": 0.9, "bias": 0.036, "buffer": 0.18, "switch_bias_and_leakage": 0.018, "total": 1.134}

HIERARCHY = {
    ("switch", "n", "xdut.xcore.xbank.a1", "code1", "xdut.xcore.xbank.b1"),
    ("inverter", "p", "xdut.xcore.xbank.off1", "code1", "xdut.xcore.xbank.mid"),
    ("pair", "n", "tankp", "tankn", "xdut.xcore.tail"),
    ("buffer", "n", "outp", "tankn", "xdut.ibuf"),
}


def check(name, action):
    try:
        problem = action()
    except stress.SimulationFailed as error:
        problem = f"stopped: {error}"
    print(f"{'pass' if not problem else 'FAIL'}  {name}{': ' + problem if problem else ''}", flush=True)
    return not problem


def same(found, expected):
    found = set(found)
    if found == expected:
        return None
    return f"unexpected {sorted(found - expected)}, missing {sorted(expected - found)}"


def stops(text):
    def action():
        try:
            stress.devices(text)
        except stress.SimulationFailed:
            return None
        return "the bench read a netlist that it should have refused"
    return action


def printed(text, groups, counts):
    """The figures that report prints for a stand-in log, as {name: value}."""
    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        stress.report(text, groups, counts)
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.getvalue().splitlines() if " = " in line}


def log(drift, **figures):
    return f"trim_code = 5\ndrift_deg = {drift}\npin_mvpp = 401\n" + "".join(f"{name} = {value}\n" for name, value in figures.items())


def reports(name, text, expected):
    def action():
        got = printed(text, ["pair", "switch"], {"pair": 2, "switch": 3, "other": 0})
        wrong = {key: got.get(key) for key, value in expected.items() if got.get(key) is None or abs(got[key] - value) > 1e-9}
        return f"{name}: got {wrong}" if wrong else None
    return action


def refuses_vpp(text):
    def action():
        try:
            stress.drive_vpp({"SIGNOFF_STRESS_VPP": text})
        except stress.SimulationFailed:
            return None
        return f"the bench took {text!r} as an amplitude"
    return action


def refuses(text):
    def action():
        try:
            printed(text, ["pair", "switch"], {"pair": 2, "switch": 3, "other": 0})
        except stress.SimulationFailed:
            return None
        return "a log with a missing or garbled figure was reported"
    return action


def splits(columns, total_mw, buffer_names, expected):
    def action():
        got = stress.block_powers(columns, 1.8, total_mw, buffer_names)
        wrong = {name: got.get(name) for name, value in expected.items() if got.get(name) is None or abs(got[name] - value) > 1e-6}
        if not wrong and abs(sum(got.values()) - 2 * got["total"]) > 1e-9:
            return "the blocks do not sum to the total"
        return f"got {wrong}" if wrong else None
    return action


def refuses_split(make_columns, total_mw, buffer_names):
    def action():
        try:
            stress.block_powers(make_columns(), 1.8, total_mw, buffer_names)
        except stress.SimulationFailed:
            return None
        return "a power split was made from inputs that should have been refused"
    return action


def write_power_wave(path, garbled=False):
    """A wrdata file of known currents, written here so that no waveform is kept in the project.

    Over 0 to 300 ns in 1 ns steps: the supply draws 1.13 mA before 200 ns and 0.63 mA after, the two
    coils share 1.0 mA and then 0.5 mA with a 0.1 mA ripple of 100 ns between them, the bias takes 20 uA
    and the buffer's fingers 60 and 40 uA. The garbled copy spoils one coil value at 149 ns.
    """
    names = ["time", "i(vsup)", stress.COILS[0], stress.COILS[1], "@ibias[current]", BUFFER_P, BUFFER_N]
    rows = [" ".join(f"{name:15s}" for name in names)]
    for step in range(301):
        time = step * 1e-9
        ripple = 1e-4 * math.sin(2 * math.pi * time / 100e-9)
        supply, coil_p, coil_n = (-1.13e-3, 6e-4, 4e-4) if time < 200e-9 - 1e-15 else (-0.63e-3, 3e-4, 2e-4)
        fields = [f"{value:15.8e}" for value in (time, supply, coil_p + ripple, coil_n - ripple, 2e-5, 6e-5, 4e-5)]
        if garbled and step == 149:
            fields[2] = fields[2][:-1] + "x"
        rows.append(" " + " ".join(fields))
    path.write_text("\n".join(rows) + "\n")
    return path


def changed(columns, name, scale=1.0, offset=0.0, start=0.0):
    """A copy of the columns with one current scaled and shifted from a time on."""
    copy = {key: list(values) for key, values in columns.items()}
    copy[name] = [value * scale + offset if time >= start else value for time, value in zip(copy["time"], copy[name])]
    return copy


def main():
    with tempfile.TemporaryDirectory(prefix="check_stress_") as folder:
        return run(Path(folder))


def run(folder):
    flat = (CASES / "stress_flat.spice").read_text()
    hierarchy = (CASES / "stress_hierarchy.spice").read_text()
    divider = (CASES / "stress_divider_flat.spice").read_text()
    wave = spice_run.read_wave(write_power_wave(folder / "power_known.wave"))
    both = [BUFFER_P, BUFFER_N]
    results = [
        # every MOSFET of a flat core, fingers drawn either way round, a dummy and a stray device
        check("flat core in the extracted form", lambda: same(stress.devices(flat), FLAT)),
        # the same groups from the schematic's hierarchy, with its nets named through the instances
        check("hierarchical core", lambda: same(stress.devices(hierarchy), HIERARCHY)),
        # fingers on the same nets are measured once, whichever way round they are drawn
        check("fingers merged", lambda: None if len([device for device in stress.distinct(stress.devices(flat))
                                                     if device[0] == "pair"]) == 2 else "the pair's fingers did not merge into two devices"),
        # a netlist that cannot be read stops the bench
        check("instance with a missing port", stops(hierarchy.replace("Xpair tankp tankn tail vss ilfd_pair", "Xpair tankp tankn tail ilfd_pair"))),
        check("MOSFET with three nodes", stops(flat.replace("X5 xbias_casb ibias ibuf vss", "X5 xbias_casb ibias ibuf"))),
        check("core with no MOSFET", stops(".subckt ilfd_core tankp tankn inj ibias ibuf code0 code1 code2 vdd vss\n"
                                           "C1 tankp tankn 1p\n.ends\n.subckt ilfd_buffer tankp tankn outp outn ibuf vdd vss\n.ends\n")),
        check("continuation with no card", stops("+ w=1\n" + flat)),
        # the group's figure is the largest of its three, wherever that one lies
        check("largest of three, gate-drain first", reports("gate-drain", log(0.01, pair_vgd=1.9, pair_vgs=0.3, pair_vds=1.2, switch_vgd=0.2, switch_vgs=0.4, switch_vds=1.7),
                                                              {"pair_v": 1.9, "switch_v": 1.7, "other_v": 0})),
        check("largest of three, drain-source first", reports("drain-source", log(0.01, pair_vgd=1.2, pair_vgs=0.3, pair_vds=1.9, switch_vgd=1.7, switch_vgs=0.4, switch_vds=0.2),
                                                                {"pair_v": 1.9, "switch_v": 1.7, "other_v": 0})),
        # a run that did not lock fails every group, the empty one too
        check("unlocked run", reports("unlocked", log(360, pair_vgd=0.9, pair_vgs=0.3, pair_vds=1.2, switch_vgd=0.2, switch_vgs=0.4, switch_vds=1.7),
                                      {"pair_v": 1000, "switch_v": 1000, "other_v": 1000})),
        check("missing figure", refuses(log(0.01, pair_vgd=1.9, pair_vgs=0.3, pair_vds=1.2, switch_vgd=0.2, switch_vgs=0.4))),
        check("garbled figure", refuses(log(0.01, pair_vgd=1.9, pair_vgs=0.3, pair_vds="1.2x", switch_vgd=0.2, switch_vgs=0.4, switch_vds=1.7))),
        # the whole divider extracted flat, its core nets prefixed with xcore_
        check("divider extracted flat", lambda: same(stress.devices(divider), DIVIDER)),
        check("buffer fingers of the flat divider", lambda: None if stress.buffer_currents(stress.mosfets(divider)) == [
            "@m.xdut.x7.msky130_fd_pr__nfet_01v8[id]", "@m.xdut.x8.msky130_fd_pr__nfet_01v8[id]"] else "wrong buffer currents"),
        check("buffer fingers of the schematic", lambda: None if stress.buffer_currents(stress.mosfets(hierarchy)) == [
            "@m.xdut.xbuffer.xmn.msky130_fd_pr__nfet_01v8[id]"] else "wrong buffer currents"),
        # power by block: known currents, the earlier part of the run at twice the current
        check("power by block", splits(wave, 1.134, both, KNOWN_MW)),
        check("power by block, buffer fingers in the other order", splits(wave, 1.134, [BUFFER_N, BUFFER_P], KNOWN_MW)),
        # 0.05 mA more leakage in the supply moves only the remainder
        check("power by block, more leakage", splits(changed(wave, "i(vsup)", offset=-0.05e-3, start=200e-9), 1.224, both,
                                                      dict(KNOWN_MW, switch_bias_and_leakage=0.108, total=1.224))),
        check("total that the wave does not give", refuses_split(lambda: wave, 1.2, both)),
        check("blocks that draw more than the supply", refuses_split(
            lambda: changed(changed(wave, "i(vsup)", offset=0.02e-3, start=200e-9), BUFFER_P, offset=0.02e-3, start=200e-9), 1.098, both)),
        check("no buffer device", refuses_split(lambda: wave, 1.134, [])),
        check("missing buffer column", refuses_split(lambda: {key: value for key, value in wave.items() if key != BUFFER_N}, 1.134, both)),
        check("missing coil column", refuses_split(lambda: {key: value for key, value in wave.items() if key != stress.COILS[1]}, 1.134, both)),
        check("garbled power wave", refuses_split(lambda: spice_run.read_wave(write_power_wave(folder / "power_garbled.wave", garbled=True)), 1.134, both)),
        check("missing power wave", refuses_split(lambda: spice_run.read_wave(CASES / "no_such.wave"), 1.134, both)),
        # the pin amplitude: the rows' 0.4 Vpp when none is given, a stated one as given, a bad one stops the bench
        check("amplitude not given", lambda: None if stress.drive_vpp({}) == 0.4 else "not 0.4 Vpp"),
        check("amplitude given", lambda: None if stress.drive_vpp({"SIGNOFF_STRESS_VPP": "1.2"}) == 1.2 else "not 1.2 Vpp"),
        check("garbled amplitude", refuses_vpp("1.2x")),
        check("empty amplitude", refuses_vpp("")),
        check("negative amplitude", refuses_vpp("-0.4")),
        check("amplitude in mVpp", refuses_vpp("400")),
    ]
    passed = sum(results)
    print(f"{passed} passed, {len(results) - passed} failed")
    return 0 if passed == len(results) else 1


if __name__ == "__main__":
    sys.exit(main())
