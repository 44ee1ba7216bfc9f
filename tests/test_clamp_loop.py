import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import clamp_loop as loop  # noqa: E402

CASES = ROOT / "tests" / "cases"


# KNOWN LOOP

def two_pole(frequency, gain, first_pole, second_pole):
    s = 2j * math.pi * np.asarray(frequency)
    return gain / ((1 + s / (2 * math.pi * first_pole)) * (1 + s / (2 * math.pi * second_pole)))


def exact_margin(gain, first_pole, second_pole):
    """Phase margin of the two-pole loop by bisection on |T| = 1."""
    low, high = first_pole, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(middle, gain, first_pole, second_pole)) > 1:
            low = middle
        else:
            high = middle
    crossing = math.sqrt(low * high)
    return 180 - math.degrees(math.atan(crossing / first_pole) + math.atan(crossing / second_pole)), crossing


def injections(ratio, frequency):
    """Both injection runs of a break whose driver and load sides are capacitive."""
    s = 2j * math.pi * np.asarray(frequency)
    driver = 1e-9 + s * 30e-15
    load = s * 60e-15
    forward = ratio * (driver + load)
    v_load = driver / (driver + forward + load)
    v_driver = v_load - 1
    i_load = load / (forward + driver + load)
    return v_driver, v_load, np.ones_like(i_load), i_load


FREQUENCY = np.logspace(-1, 10, 221)


def test_two_pole_margin_within_a_degree():
    ratio = two_pole(FREQUENCY, 1000, 100, 300e3)
    margin, crossing = loop.phase_margin(FREQUENCY, ratio)
    expected, expected_crossing = exact_margin(1000, 100, 300e3)
    assert margin == pytest.approx(expected, abs=1.0)
    assert crossing == pytest.approx(expected_crossing, rel=0.02)
    # a loop with twice the gain sits clearly lower
    doubled, _ = loop.phase_margin(FREQUENCY, two_pole(FREQUENCY, 2000, 100, 300e3))
    assert margin - doubled > 5


def test_double_injection_recovers_the_loop():
    ratio = two_pole(FREQUENCY, 1000, 100, 300e3)
    combined = loop.return_ratio(*injections(ratio, FREQUENCY))
    assert np.allclose(combined, ratio, rtol=1e-9)
    margin, _ = loop.phase_margin(FREQUENCY, combined)
    assert margin == pytest.approx(exact_margin(1000, 100, 300e3)[0], abs=1.0)


def test_double_injection_catches_a_swapped_current():
    ratio = two_pole(FREQUENCY, 1000, 100, 300e3)
    v_driver, v_load, injected, i_load = injections(ratio, FREQUENCY)
    wrong = loop.return_ratio(v_driver, v_load, injected, -i_load)
    assert not np.allclose(wrong, ratio, rtol=0.1)


def test_voltage_injection_alone_differs_from_the_loop():
    ratio = two_pole(FREQUENCY, 1000, 100, 300e3)
    v_driver, v_load, _, _ = injections(ratio, FREQUENCY)
    assert not np.allclose(-v_driver / v_load, ratio, rtol=0.1)


def test_positive_feedback_raises():
    with pytest.raises(loop.LoopError):
        loop.phase_margin(FREQUENCY, -two_pole(FREQUENCY, 1000, 100, 300e3))


def test_no_crossover_raises():
    with pytest.raises(loop.LoopError):
        loop.phase_margin(FREQUENCY, two_pole(FREQUENCY, 0.5, 100, 300e3))
    with pytest.raises(loop.LoopError):
        loop.phase_margin(FREQUENCY[:40], two_pole(FREQUENCY[:40], 1000, 100, 300e3))


def test_worst_crossing_in_either_order():
    frequency = np.array([0.1, 1.0, 10, 100, 1000, 10000])
    magnitude = np.array([10.0, 5.0, 0.5, 2.0, 0.5, 0.2])
    for first, second in ((-100.0, -150.0), (-150.0, -100.0)):
        phase = np.radians([0.0, first, first, second, second, second])
        margin, crossing = loop.phase_margin(frequency, magnitude * np.exp(1j * phase))
        assert margin == pytest.approx(30.0, abs=1e-6)
        assert crossing < 10 if first == -150.0 else crossing > 100


def test_garbled_ratio_raises():
    ratio = two_pole(FREQUENCY, 1000, 100, 300e3)
    ratio[50] = np.nan
    with pytest.raises(loop.LoopError):
        loop.phase_margin(FREQUENCY, ratio)
    with pytest.raises(loop.LoopError):
        loop.phase_margin(FREQUENCY[:2], ratio[:2])
    with pytest.raises(loop.LoopError):
        loop.return_ratio([1, 2], [1], [1, 1], [1, 1])


# AVERAGES AND FITS

def test_period_average_keeps_whole_periods():
    period = 1 / 2.45e9
    time = np.sort(np.random.default_rng(1).uniform(0, 20 * period, 4000))
    signal = 3e-6 + 40e-6 * np.sin(2 * math.pi * time / period + 0.3)
    # 7.6 periods fit, so the mean runs over 7 of them
    mean = loop.period_average(time, signal, period, 2 * period, 9.6 * period)
    assert mean == pytest.approx(3e-6, rel=0.01)


def test_period_average_without_a_whole_period_raises():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(loop.LoopError):
        loop.period_average(time, np.ones_like(time), 1 / 2.45e9, 0, 0.3e-9)
    with pytest.raises(loop.LoopError):
        loop.period_average(time[:1], time[:1], 1 / 2.45e9, 0, 1e-9)


def test_norton_in_either_order():
    levels = [1.75, 1.80, 1.85]
    currents = [5e-6 + 2e-6 * 0.05, 5e-6, 5e-6 - 2e-6 * 0.05]
    for order in (slice(None), slice(None, None, -1)):
        current, conductance = loop.norton(levels[order], currents[order])
        assert current == pytest.approx(5e-6, rel=1e-6)
        assert conductance == pytest.approx(2e-6, rel=1e-6)


def test_norton_rejects_rising_current_and_short_input():
    with pytest.raises(loop.LoopError):
        loop.norton([1.75, 1.80, 1.85], [4e-6, 5e-6, 6e-6])
    with pytest.raises(loop.LoopError):
        loop.norton([1.8], [5e-6])


# STEP RESPONSE

def damped(time, step_time, damping, sign):
    natural = 2 * math.pi * 200e3
    after = np.clip(time - step_time, 0, None)
    ringing = natural * math.sqrt(1 - damping ** 2)
    # the load step knocks the node by 10 mV and the loop brings it back
    response = np.exp(-damping * natural * after) * (np.sin(ringing * after) / math.sqrt(1 - damping ** 2))
    return 1.8 - sign * 0.01 * np.where(time > step_time, response, 0.0)


def test_overshoot_of_a_known_recovery_both_directions():
    time = np.linspace(0, 60e-6, 60001)
    damping = 0.4
    # the recovery overshoot of this response is exp(-pi*zeta/sqrt(1-zeta^2)) of the first excursion
    expected = 100 * math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))
    for sign in (1, -1):
        overshoot = loop.recovery_overshoot(time, damped(time, 20e-6, damping, sign), 20e-6)
        assert overshoot == pytest.approx(expected, abs=1.0)


def test_overdamped_recovery_has_no_overshoot():
    time = np.linspace(0, 60e-6, 6001)
    after = np.clip(time - 20e-6, 0, None)
    signal = 1.8 - 0.01 * (np.exp(-after / 2e-6) - np.exp(-after / 0.5e-6))
    assert loop.recovery_overshoot(time, signal, 20e-6) == pytest.approx(0.0, abs=0.1)


def test_no_step_raises():
    time = np.linspace(0, 60e-6, 6001)
    with pytest.raises(loop.LoopError):
        loop.recovery_overshoot(time, np.full_like(time, 1.8), 20e-6)
    with pytest.raises(loop.LoopError):
        loop.recovery_overshoot(time, np.full_like(time, 1.8), 70e-6)


# FILES AND NETLISTS

def test_read_table_good_and_garbled():
    frequency, real = loop.read_table(CASES / "clamp_loop_ratio_good.txt", ["frequency", "vx_re"])
    assert list(frequency) == [1.0, 10.0, 100.0]
    assert list(real) == [1.5, 1.0, 0.5]
    with pytest.raises(loop.LoopError):
        loop.read_table(CASES / "clamp_loop_ratio_garbled.txt", ["frequency", "vx_re"])
    with pytest.raises(loop.LoopError):
        loop.read_table(CASES / "clamp_loop_missing.txt", ["frequency"])
    with pytest.raises(loop.LoopError):
        loop.read_table(CASES / "clamp_loop_ratio_good.txt", ["frequency", "il_re"])


def test_broken_clamp_opens_only_the_shunt_gate():
    text = loop.subcircuit((CASES / "clamp_loop_clamp.spice").read_text(), "clamp")
    broken = loop.broken_clamp(text)
    lines = broken.splitlines()
    assert lines[0] == ".subckt clamp_break vstore gnd ib vref ready vac=0 iac=0"
    assert any(line.startswith("XM19 vstore gate_break gnd gnd") for line in lines)
    assert any(line.startswith("XM16 shunt_gate vref") for line in lines)
    assert "vinj gate_break shunt_gate dc 0 ac {vac}" in lines
    assert "iinj 0 shunt_gate dc 0 ac {iac}" in lines
    with pytest.raises(loop.LoopError):
        loop.broken_clamp(text.replace("XM19 vstore shunt_gate", "XM19 vstore other"))
    with pytest.raises(loop.LoopError):
        loop.subcircuit(text, "monitor")


def test_chain_capacitors_weights():
    text = loop.subcircuit((CASES / "clamp_loop_multiplier.spice").read_text(), "multiplier")
    caps = loop.chain_capacitors(text)
    assert "XCs1_copy vstore 0 sky130_fd_pr__cap_mim_m3_1" in caps
    # h1 follows an eighth of vstore, a1 a sixteenth, a8 fifteen sixteenths
    assert "e2 top2 0 vstore 0 0.125" in caps and "f2 vstore 0 vsense2 0.125" in caps
    assert "e1 top1 0 vstore 0 0.0625" in caps
    assert "e3 top3 0 vstore 0 0.9375" in caps
    assert "e3 top3 0 vstore 0 0.9375" in loop.chain_capacitors(text.replace("Cw8 a8 gnd", "Cw8 a8__2 gnd"))
    with pytest.raises(loop.LoopError):
        loop.chain_capacitors(text.replace("Cw8 a8 gnd", "Cw8 node7 gnd"))
