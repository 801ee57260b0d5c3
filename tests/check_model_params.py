#!/usr/bin/env python3
"""Checks of the model parameter measurements."""

import cmath
import math
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import model_params as model  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
F0 = 1.6e9


def sampled(function, stop, steps):
    """Times with uneven steps, as ngspice writes them, and the sampled wave."""
    times, t, index = [], 0.0, 0
    step = stop / steps
    while t < stop:
        times.append(t)
        t += step * (0.6 if index % 3 == 0 else 1.2)
        index += 1
    return times, [function(time) for time in times]


def tank_columns(amplitude, dc, second, tank_phase=0.3, stop=40e-9, frequency=F0, steering=(1.2, -0.3)):
    """Tank wave and the two pair currents, steered by c1 cos(theta) + c3 cos(3 theta)."""
    times, tank = sampled(lambda t: amplitude * math.cos(2 * math.pi * frequency * t + tank_phase), stop, 20000)
    columns = {"time": times, "v(tankp)": [v / 2 for v in tank], "v(tankn)": [-v / 2 for v in tank], "a": [], "b": []}
    for t in times:
        theta = 2 * math.pi * frequency * t + tank_phase
        total = dc + abs(second) * math.cos(2 * theta + cmath.phase(second))
        steer = steering[0] * math.cos(theta) + steering[1] * math.cos(3 * theta)
        columns["a"].append(total * (1 - steer) / 2)
        columns["b"].append(total * (1 + steer) / 2)
    return columns


def check_phasor():
    times, wave = sampled(lambda t: 0.25 * math.cos(2 * math.pi * F0 * t - 0.7), 20 / F0, 8000)
    found = model.phasor(times, wave, F0, 0, 20 / F0)
    assert abs(abs(found) - 0.25) < 1e-3, f"amplitude {abs(found)}"
    assert abs(cmath.phase(found) + 0.7) < 1e-2, f"phase {cmath.phase(found)}"


def check_harmonics():
    found = model.tank_harmonics(tank_columns(0.5, 4e-4, 3e-4 * cmath.exp(1j * 0.4)), ("a", "b"), 20)
    assert abs(found["frequency"] / F0 - 1) < 1e-4, f"frequency {found['frequency']}"
    assert abs(found["amplitude"] - 0.5) < 2e-3, f"amplitude {found['amplitude']}"
    assert abs(found["dc"] - 4e-4) < 2e-6, f"mean {found['dc']}"
    assert abs(abs(found["second"]) - 3e-4) < 3e-6, f"2f amplitude {abs(found['second'])}"
    assert abs(cmath.phase(found["second"]) - 0.4) < 2e-2, f"2f phase against the tank {cmath.phase(found['second'])}"
    c1, c3, c5 = found["steering"]
    assert abs(c1 - 1.2) < 1e-2 and abs(c3 + 0.3) < 1e-2 and abs(c5) < 1e-2, f"steering {found['steering']}"
    # the drive's in-phase part is (c1 I0 + (c1 + c3) I2 cos(phi) / 2) / 2
    wanted = (1.2 * 4e-4 + 0.9 * 3e-4 * math.cos(0.4) / 2) / 2
    assert abs(found["drive"].real - wanted) < 2e-6, f"drive {found['drive']} against {wanted}"


def check_second_follows_tank():
    # the same current shifted with the tank gives the same phasor, and a sign flip gives its negative
    first = model.tank_harmonics(tank_columns(0.5, 4e-4, 3e-4, tank_phase=0.0), ("a", "b"), 20)["second"]
    moved = model.tank_harmonics(tank_columns(0.5, 4e-4, 3e-4, tank_phase=1.1), ("a", "b"), 20)["second"]
    flipped = model.tank_harmonics(tank_columns(0.5, 4e-4, -3e-4, tank_phase=1.1), ("a", "b"), 20)["second"]
    assert abs(first - moved) < 1e-5, f"{first} against {moved}"
    assert abs(first + flipped) < 1e-5, f"{first} against {flipped}"


def check_drift():
    fin = 3.2e9
    locked = [0.1e-9 + 2 * k / fin for k in range(300)]
    assert model.drift_deg(locked, fin, locked[-1] + 0.2e-9) < 1e-6
    offset = [2 * k / (fin * (1 + 1e-4)) for k in range(300)]
    expected = 360 * 100 * 1e-4 / (1 + 1e-4)
    got = model.drift_deg(offset, fin, offset[-1])
    assert abs(got - expected) < 1e-3 * expected, f"{got} against {expected}"
    assert model.drift_deg(locked[:100], fin, locked[99]) == 360
    assert model.drift_deg(locked, fin, locked[-1] + 10 / fin) == 360


def check_output_phase():
    fin = 3.2e9
    for degrees in (-120.0, 30.0, 170.0):
        crossings = [(k + degrees / 360) * 2 / fin for k in range(101)]
        got = model.output_phase_deg(crossings, fin)
        assert abs(got + degrees) < 1e-6, f"{got} for a crossing {degrees} degrees late"


def check_probe():
    flat = (CASES / "probe_flat.spice").read_text()
    probed, moved, path = model.probe_pair(flat)
    assert moved == 2 and path == "xdut.xcore", f"{moved} devices moved in {path}"
    assert "X1 tankp tankn src_a vss" in probed and "X2 src_b tankp tankn vss" in probed
    assert "X3 tail inject_gate vss vss" in probed, "the tail device must stay on the tail"
    assert "vpaira src_a tail 0" in probed and "vpairb src_b tail 0" in probed
    hierarchy = (CASES / "probe_hierarchy.spice").read_text()
    probed, moved, path = model.probe_pair(hierarchy)
    assert moved == 2 and path == "xdut.xcore.xpair", f"{moved} devices moved in {path}"
    assert "XMp tankp tankn src_a vss" in probed and "XMn tankn tankp src_b vss" in probed
    assert probed.index("vpairb src_b tail 0") < probed.index(".ends ilfd_pair")
    assert "Xpair tankp tankn tail vss ilfd_pair" in probed


def check_probe_missing():
    try:
        model.probe_pair(".subckt ilfd_core a b\nR1 a b 1k\n.ends\n")
    except model.SimulationFailed:
        return
    raise AssertionError("a core with no pair was probed")


def check_wave_garbled():
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "wave"
        for text in ("time v(tankp)\n0 1\n1 x\n", "0 1 2\n", "time v(tankp)\n0 1 2\n"):
            path.write_text(text)
            try:
                model.read_wave(path)
            except model.SimulationFailed:
                continue
            raise AssertionError(f"a garbled wave was read: {text!r}")
        try:
            model.read_wave(Path(folder) / "absent")
        except model.SimulationFailed:
            return
        raise AssertionError("a missing wave was read")


def check_half_turn():
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
    import edges
    for given, wanted in ((100, -80), (-100, 80), (30, 30), (-170, 10), (270, 90 - 180)):
        got = edges.wrap_half_turn(given)
        assert abs(got - wanted) < 1e-9, f"{given} gave {got}"


CHECKS = [check_phasor, check_harmonics, check_second_follows_tank, check_drift, check_output_phase,
          check_probe, check_probe_missing, check_wave_garbled, check_half_turn]


def main():
    passed = failed = 0
    for check in CHECKS:
        try:
            check()
        except (AssertionError, model.SimulationFailed, OSError) as error:
            failed += 1
            print(f"FAIL  {check.__name__}: {error}", flush=True)
        else:
            passed += 1
            print(f"pass  {check.__name__}", flush=True)
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
