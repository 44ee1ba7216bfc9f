import argparse
import cmath
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import tune_match  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
F = tune_match.FREQUENCY
OMEGA = 2 * math.pi * F


def input_impedance(design, z_load, q=tune_match.INDUCTOR_Q):
    """The match's input impedance, built here from its elements and not from the script's network()."""
    inductor = 1j * OMEGA * design["inductance"] + OMEGA * design["inductance"] / q
    capacitor = 1 / (1j * OMEGA * design["capacitance"])
    series, shunt = {"series_l": (inductor, capacitor), "series_c": (capacitor, inductor)}[design["topology"][:8]]
    parallel = lambda a, b: a * b / (a + b)
    if design["topology"].endswith("source"):
        return parallel(shunt, series + z_load)
    return series + parallel(shunt, z_load)


# FUNDAMENTAL

def test_fundamental_of_a_cosine_with_offset():
    time = np.linspace(0, 50 / F, 50 * 40 + 1)
    signal = 0.1 + 0.3 * np.cos(OMEGA * time + 0.7)
    value = tune_match.fundamental(time, signal, F, 40)
    assert abs(value) == pytest.approx(0.3, rel=5e-3)
    assert cmath.phase(value) == pytest.approx(0.7, abs=1e-3)
    assert tune_match.mean_over_periods(time, signal, F, 40) == pytest.approx(0.1, abs=1e-4)


def test_fundamental_sign_of_a_sine_on_an_uneven_grid():
    rng = np.random.default_rng(7)
    time = np.sort(np.concatenate([[0, 30 / F], rng.uniform(0, 30 / F, 4000)]))
    value = tune_match.fundamental(time, 0.5 * np.sin(OMEGA * time), F, 20)
    assert value.real == pytest.approx(0, abs=2e-3)
    assert value.imag == pytest.approx(-0.5, rel=5e-3)


def test_impedance_of_a_resistor_and_capacitor():
    time = np.linspace(0, 45 / F, 45 * 40 + 1)
    z = 20 - 300j
    current = 1e-3 * np.cos(OMEGA * time)
    voltage = np.real(z * 1e-3 * np.exp(1j * OMEGA * time))
    measured = tune_match.fundamental(time, voltage, F, 40) / tune_match.fundamental(time, current, F, 40)
    assert measured.real == pytest.approx(20, rel=1e-2)
    assert measured.imag == pytest.approx(-300, rel=1e-3)
    power = tune_match.mean_over_periods(time, voltage * current, F, 40)
    assert power == pytest.approx(0.5 * 1e-6 * 20, rel=1e-2)


# L-MATCH SYNTHESIS

@pytest.mark.parametrize("z_load", [10 - 100j, 1.04 - 339j, 200 + 50j])
def test_match_presents_50_ohm(z_load):
    design = tune_match.design_lmatch(z_load)
    assert input_impedance(design, z_load) == pytest.approx(50, abs=1e-3)
    assert 0 < design["efficiency"] < 1
    assert design["resistance"] == pytest.approx(OMEGA * design["inductance"] / 30, rel=1e-9)


def test_textbook_match_of_12_5_ohm():
    design = tune_match.lmatch_designs(12.5, q=1e12, topologies=("series_l_shunt_c_source",))[0]
    assert design["inductance"] == pytest.approx(math.sqrt(12.5 * 37.5) / OMEGA, rel=1e-6)
    assert design["capacitance"] == pytest.approx(math.sqrt(12.5 * 37.5) / (12.5 ** 2 + 12.5 * 37.5) / OMEGA, rel=1e-6)
    assert design["efficiency"] == pytest.approx(1, abs=1e-9)


def test_inductor_loss_lowers_efficiency():
    lossless = tune_match.design_lmatch(1.04 - 339j, q=1e9)
    lossy = tune_match.design_lmatch(1.04 - 339j, q=30)
    assert lossless["efficiency"] == pytest.approx(1, abs=1e-6)
    assert lossy["efficiency"] < 0.2


def test_pad_capacitance_is_in_parallel():
    z = tune_match.load_with_pad(1e12)
    assert z.imag == pytest.approx(-1 / (OMEGA * 100e-15), rel=1e-6)


# PICKING THE BEST

def test_pick_best_in_both_orders():
    low = {"name": "low", "power": 2e-6}
    high = {"name": "high", "power": 5e-6}
    assert tune_match.pick_best([low, high], "power")["name"] == "high"
    assert tune_match.pick_best([high, low], "power")["name"] == "high"


def test_design_lmatch_topology_order_does_not_matter():
    forward = tune_match.design_lmatch(10 - 100j, topologies=tune_match.TOPOLOGIES)
    backward = tune_match.design_lmatch(10 - 100j, topologies=tuple(reversed(tune_match.TOPOLOGIES)))
    assert forward["topology"] == backward["topology"]
    designs = tune_match.lmatch_designs(10 - 100j)
    assert len(designs) >= 2
    assert forward["efficiency"] == max(design["efficiency"] for design in designs)


def test_maximize_finds_the_peak_not_the_trough():
    point, value = tune_match.maximize(lambda p: -(p[0] - 1) ** 2 - (p[1] + 2) ** 2, [0, 0], 0.2, 120)
    assert point == pytest.approx([1, -2], abs=0.02)
    assert value == pytest.approx(0, abs=1e-3)


# BAD INPUT

def test_garbled_simulation_output_raises():
    with pytest.raises(ValueError, match="not a number"):
        tune_match.read_columns((CASES / "tune_match_garbled.dat").read_text(), 4)


def test_truncated_simulation_output_raises():
    with pytest.raises(ValueError, match="fields"):
        tune_match.read_columns((CASES / "tune_match_truncated.dat").read_text(), 4)


def test_empty_simulation_output_raises():
    with pytest.raises(ValueError):
        tune_match.read_columns("", 4)


def test_record_shorter_than_window_raises():
    time = np.linspace(0, 10 / F, 401)
    with pytest.raises(ValueError, match="shorter"):
        tune_match.fundamental(time, np.cos(OMEGA * time), F, 40)


def test_record_with_nan_raises():
    time = np.linspace(0, 50 / F, 2001)
    signal = np.cos(OMEGA * time)
    signal[1500] = np.nan
    with pytest.raises(ValueError, match="finite"):
        tune_match.fundamental(time, signal, F, 40)


def test_load_without_resistance_raises():
    with pytest.raises(ValueError):
        tune_match.design_lmatch(-5 - 100j)
    with pytest.raises(ValueError):
        tune_match.pick_best([], "power")


def test_missing_netlist_stops_the_script(tmp_path):
    with pytest.raises(SystemExit) as stop:
        tune_match.main(["--netlist", str(tmp_path / "absent.spice"), "--workdir", str(tmp_path),
                         "--output", str(tmp_path / "match.spice")])
    assert stop.value.code
    assert not (tmp_path / "match.spice").exists()


def test_unknown_process_corner_raises():
    with pytest.raises(ValueError):
        tune_match.model_lines("typical")


def test_failed_simulation_raises(tmp_path):
    netlist = tmp_path / "multiplier.spice"
    netlist.write_text(".subckt multiplier rf vstore gnd\nxbroken rf vstore no_such_cell\n.ends\n")
    args = argparse.Namespace(
        prf_dbm=-15.0, vhold=1.65, corner="tt", stop=2e-9, periods=1, netlist=str(netlist))
    design = tune_match.design_lmatch(50 - 700j)
    with pytest.raises(RuntimeError, match="ngspice failed"):
        tune_match.measure(tmp_path, design, args, 1)


def test_time_running_backwards_raises():
    time = np.linspace(0, 50 / F, 2001)[::-1]
    with pytest.raises(ValueError, match="backwards"):
        tune_match.fundamental(time, np.cos(OMEGA * time), F, 40)
