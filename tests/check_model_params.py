#!/usr/bin/env python3
"""Checks of the model parameter measurements."""

import cmath
import math
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import model_params as model  # noqa: E402
from spice_run import SimulationFailed, read_wave  # noqa: E402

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
    # the drive's in-phase part is (c1 I0 + (c1 + c3) I2 cos(phi) / 2) / 2
    wanted = (1.2 * 4e-4 + 0.9 * 3e-4 * math.cos(0.4) / 2) / 2
    assert abs(found["drive"].real - wanted) < 2e-6, f"drive {found['drive']} against {wanted}"


# forced-tank window: an inductor L with a constant loss, and a core whose in-phase current is
# saturated, -I (1 + m cos(phase)), and whose susceptance is a capacitance C (1 + n sin(phase))
L_H, LOSS_S, CORE_A, CORE_F, RUN_HZ = 16.5e-9, 6e-4, 3e-4, 6e-13, 1.6e9


def coil(loss=LOSS_S):
    return [(frequency, loss, -1 / (2 * math.pi * frequency * L_H)) for frequency in model.COIL_HZ]


def core_points(phase_deg, m=0.3, n=0.02, amplitudes=(0.2, 0.35, 0.5, 0.65, 0.8)):
    phase = math.radians(phase_deg)
    return [(v, -CORE_A * (1 + m * math.cos(phase)) / v, 2 * math.pi * RUN_HZ * CORE_F * (1 + n * math.sin(phase)))
            for v in amplitudes]


def wanted_frequency(phase_deg, n=0.02):
    return 1 / (2 * math.pi * math.sqrt(L_H * CORE_F * (1 + n * math.sin(math.radians(phase_deg)))))


def check_balance():
    for phase in (0, 90, 200):
        frequency, amplitude = model.balance(core_points(phase), RUN_HZ, coil())
        # the table is linear between points, and the current I is constant, so the amplitude is exact
        assert abs(amplitude - CORE_A * (1 + 0.3 * math.cos(math.radians(phase))) / LOSS_S) < 1e-9, f"amplitude {amplitude}"
        assert abs(frequency / wanted_frequency(phase) - 1) < 1e-4, f"{frequency} at {phase} degrees"
    # a loss that no amplitude of the table balances gives no point, not a guess
    assert model.balance(core_points(0), RUN_HZ, coil(loss=1e-4)) is None


def check_window():
    curve = {phase: model.balance(core_points(phase), RUN_HZ, coil())[0] for phase in range(0, 360, 15)}
    low, high, low_phase, high_phase = model.window(curve)
    assert (low_phase, high_phase) == (90, 270), f"extremes at {low_phase} and {high_phase} degrees"
    assert abs(low / wanted_frequency(90) - 1) < 2e-5 and abs(high / wanted_frequency(270) - 1) < 2e-5, f"{low} {high}"
    # the susceptance's sign flipped swaps the phases, not the window; twice the swing doubles its width
    flipped = {phase: model.balance(core_points(phase, n=-0.02), RUN_HZ, coil())[0] for phase in range(0, 360, 15)}
    got = model.window(flipped)
    assert got[2:] == (270, 90) and abs(got[0] - low) < 1e3 and abs(got[1] - high) < 1e3, f"flipped {got}"
    doubled = {phase: model.balance(core_points(phase, n=0.04), RUN_HZ, coil())[0] for phase in range(0, 360, 15)}
    got = model.window(doubled)
    ratio = (got[1] - got[0]) / (high - low)
    assert 1.9 < ratio < 2.1, f"twice the swing gave {ratio:.3f} of the width"
    # an extreme off the phase grid is found by the parabola to within a fraction of the swing
    shifted = {phase: wanted_frequency(phase - 7) for phase in range(0, 360, 15)}
    got = model.window(shifted)
    assert abs(got[1] / wanted_frequency(270) - 1) < 2e-5, f"shifted peak {got[1]} against {wanted_frequency(270)}"
    # The refined pass reruns the first pass's extreme and its neighbours, and at ss_cold those ran nearly
    # straight (3.006, 3.0285 and 3.0512 GHz), because the curve went on into phases that no longer sustain
    # the tank. The parabola's vertex then lies far outside, so the best of the three must stand, either way
    # round and for a maximum too.
    trio = {15: 3.006e9, 30: 3.0285e9, 45: 3.0512e9}
    for curve, sign, wanted in ((trio, -1, 3.006e9), ({15: trio[45], 30: trio[30], 45: trio[15]}, -1, 3.006e9),
                                ({phase: 6.4e9 - frequency for phase, frequency in trio.items()}, 1, 6.4e9 - 3.006e9)):
        got = model.extreme(curve, 30, sign)
        assert abs(got - wanted) < 1, f"straight trio gave {got}, not {wanted}"


def check_window_too_few():
    curve = {phase: None for phase in range(0, 360, 30)}
    curve[0], curve[30] = 1.6e9, 1.61e9
    try:
        model.window(curve)
    except SimulationFailed:
        return
    raise AssertionError("a window was read from two phases")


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
    divider = (CASES / "probe_divider.spice").read_text()
    probed, moved, path = model.probe_pair(divider)
    assert moved == 2 and path == "xdut", f"{moved} devices moved in {path}"
    assert "X1 tankp tankn src_a vss" in probed and "X2 src_b tankp tankn vss" in probed
    assert "X4 outn tankp ibuf vss" in probed and "X5 ibuf tankn outp vss" in probed, "the buffer pair must stay"
    assert "vpaira src_a xcore_tail 0" in probed and "vpairb src_b xcore_tail 0" in probed


def check_probe_missing():
    try:
        model.probe_pair(".subckt ilfd_core a b\nR1 a b 1k\n.ends\n")
    except SimulationFailed:
        return
    raise AssertionError("a core with no pair was probed")


def check_wave_garbled():
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "wave"
        for text in ("time v(tankp)\n0 1\n1 x\n", "0 1 2\n", "time v(tankp)\n0 1 2\n"):
            path.write_text(text)
            try:
                read_wave(path)
            except SimulationFailed:
                continue
            raise AssertionError(f"a garbled wave was read: {text!r}")
        try:
            read_wave(Path(folder) / "absent")
        except SimulationFailed:
            return
        raise AssertionError("a missing wave was read")


def check_half_turn():
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
    import edges
    for given, wanted in ((100, -80), (-100, 80), (30, 30), (-170, 10), (270, 90 - 180)):
        got = edges.wrap_half_turn(given)
        assert abs(got - wanted) < 1e-9, f"{given} gave {got}"


def check_source():
    """The parameter file names what its block runs simulated, from the netlist's first lines."""
    for head, wanted in (("* The cells of bench model\n* ilfd, extracted by Magic\n", "the extracted divider"),
                         ("* ilfd_core, extracted by Magic\n", "the extracted core"),
                         (".subckt ilfd vdd vss\n* extracted later\n", "the schematic")):
        got = model.netlist_source(head)
        assert got == wanted, f"{head!r} gave {got!r}"


CHECKS = [check_source, check_phasor, check_harmonics, check_balance, check_window, check_window_too_few, check_drift,
          check_output_phase, check_probe, check_probe_missing, check_wave_garbled, check_half_turn]


def main():
    passed = failed = 0
    for check in CHECKS:
        try:
            check()
        except (AssertionError, SimulationFailed, OSError) as error:
            failed += 1
            print(f"FAIL  {check.__name__}: {error}", flush=True)
        else:
            passed += 1
            print(f"pass  {check.__name__}", flush=True)
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
