#!/usr/bin/env python3
"""Known-answer checks of the noise bench."""

import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import noise  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
EDGES = CASES / "noise_edges"

# 1e-22 A^2/Hz across 1 pF swinging 0.5 V, locked over 80.5 MHz
FREE_1MHZ_DBC = -115.963597
FREE_10MHZ_DBC = -135.963597
ADDED_DBC = -154.079515
# 1 pF at 1.6 GHz loaded by 1 mS once the pair's 4 mS are halved and taken out, at 300.15 K
TANK_Q = 10.053096
NOISE_FACTOR = 6.032792


# A noise sweep of known densities, written here as an ASCII rawfile so that no simulator output is kept
# in the project: the noise current across the tank is 1e-11, 2e-11 and 3e-11 A/sqrt(Hz) at 1.0, 1.5 and
# 2.0 GHz; each source's _1overf and _thermal parts follow its total; at 1.5 GHz the coil gives 25% of the
# output noise power, the poly resistor 25% and the pair the rest.
NOISE_VECTORS = [
    ("frequency", "frequency", (1.0e9, 1.5e9, 2.0e9)),
    ("inoise_spectrum", "current-density", (1e-11, 2e-11, 3e-11)),
    ("onoise_m.xdut.xcore.x1.msky130_fd_pr__nfet_01v8", "voltage-density", (1.6583123951777e-06, 7.071067811865476e-07, 4.213074886588179e-07)),
    ("onoise_r.xcoil.rn", "voltage-density", (8e-07, 4e-07, 2e-07)),
    ("onoise_r.xcoil.rn_1overf", "voltage-density", (0.0, 0.0, 0.0)),
    ("onoise_r.xcoil.rn_thermal", "voltage-density", (8e-07, 4e-07, 2e-07)),
    ("onoise_r.xcoil.rp", "voltage-density", (6e-07, 3e-07, 1.5e-07)),
    ("onoise_r.xcoil.rp_1overf", "voltage-density", (0.0, 0.0, 0.0)),
    ("onoise_r.xcoil.rp_thermal", "voltage-density", (6e-07, 3e-07, 1.5e-07)),
    ("onoise_r.xdut.xcore.x12.x0.rbody", "voltage-density", (5e-07, 5e-07, 1e-07)),
    ("onoise_r.xdut.xcore.x12.x0.rbody_1overf", "voltage-density", (0.0, 0.0, 0.0)),
    ("onoise_r.xdut.xcore.x12.x0.rbody_thermal", "voltage-density", (5e-07, 5e-07, 1e-07)),
    ("onoise_spectrum", "voltage-density", (2e-06, 1e-06, 5e-07)),
]


def write_raw(path, points=3, garble=None):
    """The sweep above as ngspice writes an ASCII rawfile; points cuts it short, garble spoils one value."""
    lines = ["Title: noise bench case", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(NOISE_VECTORS)}", f"No. Points: {len(NOISE_VECTORS[0][2])}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind, _) in enumerate(NOISE_VECTORS)]
    lines.append("Values:")
    for point in range(points):
        for index, (name, _, values) in enumerate(NOISE_VECTORS):
            field = f"{values[point]:.15e}"
            if garble == (point, name):
                field = field[:-1] + "x"
            lines.append(f" {point}\t{field}" if index == 0 else f"\t{field}")
        lines.append("")
    path.write_text("\n".join(lines))
    return path


def check(name, action):
    try:
        problem = action()
    except noise.SimulationFailed as error:
        problem = f"stopped: {error}"
    print(f"{'pass' if not problem else 'FAIL'}  {name}{': ' + problem if problem else ''}", flush=True)
    return not problem


def close(got, expected, tolerance=1e-5):
    wrong = {name: got.get(name) for name, value in expected.items()
             if got.get(name) is None or abs(got[name] - value) > tolerance * max(1.0, abs(value))}
    return f"got {wrong}" if wrong else None


def stops(action):
    def run():
        try:
            action()
        except noise.SimulationFailed:
            return None
        return "the bench used an input that it should have refused"
    return run


def estimate(**changes):
    inputs = dict(f0=1.6e9, amplitude=0.5, in2=1e-22, tank_cap=1e-12, tank_res=1.61e9, tank_g=-1e-3,
                  pair_gm=4e-3, kelvin=300.15, half_range=80.5e6)
    inputs.update(changes)
    return noise.estimate(**inputs)


def half_range(corner, expected_hz, expected_code):
    def action():
        found, code, _ = noise.lock_half_range(EDGES, corner)
        if abs(found - expected_hz) > 1 or code != expected_code:
            return f"got {found} Hz at code {code}"
        return None
    return action


def shares(path, f0, expected):
    def action():
        in2, poly, coil = noise.at_frequency(noise.read_raw(path), f0)
        return close({"in2": in2 * 1e22, "poly": poly, "coil": coil}, expected)
    return action


def pair_lines(name, expected):
    def action():
        lines = noise.pair_gm_lines((CASES / name).read_text())
        found = {line.split(" + ")[1] for line in lines}
        return None if found == expected else f"got {sorted(found)}"
    return action


def main():
    with tempfile.TemporaryDirectory(prefix="check_noise_") as folder:
        return run(Path(folder))


def run(folder):
    raw = write_raw(folder / "noise_known.raw")
    hierarchy = (CASES / "stress_hierarchy.spice").read_text()
    garbled = write_raw(folder / "noise_garbled.raw", garble=(2, "inoise_spectrum"))
    short = write_raw(folder / "noise_short.raw", points=2)
    results = [
        # Leeson's estimate from a known tank, and the locked figures from the window
        check("free-running and locked noise", lambda: close(estimate(), {
            "free_1mhz_dbc": FREE_1MHZ_DBC, "free_10mhz_dbc": FREE_10MHZ_DBC,
            "added_1mhz_dbc": ADDED_DBC, "added_10mhz_dbc": ADDED_DBC,
            "tank_q": TANK_Q, "tank_rp_ohm": 1000, "noise_factor": NOISE_FACTOR,
            "tank_c_ff": 1000, "tank_noise_pa": 10, "lock_half_range_mhz": 80.5, "tank_res_ghz": 1.61})),
        # twice the amplitude is 6 dB less, twice the window 6 dB less locked noise
        check("amplitude and window", lambda: close(estimate(amplitude=1.0, half_range=161e6), {
            "free_1mhz_dbc": FREE_1MHZ_DBC - 6.0206, "added_1mhz_dbc": ADDED_DBC - 12.0412})),
        check("pair gm of the wrong sign", stops(lambda: estimate(pair_gm=-4e-3))),
        check("no tank noise", stops(lambda: estimate(in2=0))),
        # the lock window of the corner's 400 mVpp edges run
        check("half-range at tt", half_range("tt", 80.5e6, 3)),
        check("edges run that found no edge", stops(lambda: noise.lock_half_range(EDGES, "ss_hot"))),
        check("edges run with its edges swapped", stops(lambda: noise.lock_half_range(EDGES, "ss_cold"))),
        check("two edges runs at one corner", stops(lambda: noise.lock_half_range(EDGES, "ff_cold"))),
        check("no edges run at the corner", stops(lambda: noise.lock_half_range(EDGES, "ff_hot"))),
        # noise across the tank at f0, between two sweep points, and the shares of its sources
        check("noise at f0", shares(raw, 1.6e9, {"in2": 5.0, "poly": 25.0, "coil": 25.0})),
        check("noise at a sweep point", shares(raw, 1.5e9, {"in2": 4.0, "poly": 25.0, "coil": 25.0})),
        check("f0 outside the sweep", stops(lambda: noise.at_frequency(noise.read_raw(raw), 2.5e9))),
        check("garbled noise file", stops(lambda: noise.read_raw(garbled))),
        check("noise file cut short", stops(lambda: noise.read_raw(short))),
        check("missing noise file", stops(lambda: noise.read_raw(CASES / "no_such.raw"))),
        check("noise file without the coil", stops(lambda: noise.at_frequency(
            {name: values for name, values in noise.read_raw(raw).items() if name != "onoise_r.xcoil.rn"}, 1.6e9))),
        # the pair half driven from tankn, in each view
        check("pair of the flat core", pair_lines("stress_flat.spice", {
            "@m.xdut.xcore.x1.msky130_fd_pr__nfet_01v8[gm]", "@m.xdut.xcore.x3.msky130_fd_pr__nfet_01v8[gm]"})),
        check("pair of the schematic", pair_lines("stress_hierarchy.spice", {
            "@m.xdut.xcore.xpair.xmp.msky130_fd_pr__nfet_01v8[gm]"})),
        check("pair of the flat divider", pair_lines("stress_divider_flat.spice", {
            "@m.xdut.x0.msky130_fd_pr__nfet_01v8[gm]", "@m.xdut.x2.msky130_fd_pr__nfet_01v8[gm]"})),
        check("netlist with no pair", stops(lambda: noise.pair_gm_lines(hierarchy.replace("XMp tankp tankn", "XMp tankp tankp")))),
    ]
    passed = sum(results)
    print(f"{passed} passed, {len(results) - passed} failed")
    return 0 if passed == len(results) else 1


if __name__ == "__main__":
    sys.exit(main())
