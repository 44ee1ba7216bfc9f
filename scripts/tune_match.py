#!/usr/bin/env python3
"""Tune the board L-match to the multiplier's large-signal input impedance and write spice/match.spice."""

import argparse
import cmath
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = 2.45e9
SOURCE_OHM = 50.0
INDUCTOR_Q = 30.0
PAD_FARAD = 100e-15
KIT_LIB = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"


# SIGNAL ANALYSIS

def read_columns(text, columns):
    """Rows of a wrdata file as a float array; any short or non-numeric row is an error."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise ValueError(f"line {number}: {len(fields)} fields, expected {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"line {number}: not a number: {line.strip()!r}") from None
    if len(rows) < 2:
        raise ValueError("no simulation data")
    return np.array(rows)


def fundamental(time, signal, frequency, periods):
    """Complex amplitude at frequency over the last whole periods of the record (x = Re(P exp(jwt)))."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise ValueError("time and signal must be equal-length records")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase")
    window = periods / frequency
    start = time[-1] - window
    if start < time[0] - 1e-18:
        raise ValueError("record shorter than the averaging window")

    # resample onto a fine uniform grid so the integral covers whole periods exactly
    points = max(64 * periods, 4 * np.count_nonzero(time >= start))
    grid = np.linspace(start, time[-1], int(points) + 1)
    values = np.interp(grid, time, signal)
    rotated = values * np.exp(-2j * np.pi * frequency * grid)
    integral = np.sum((rotated[1:] + rotated[:-1]) * np.diff(grid)) / 2
    return 2 * integral / window


# L-MATCH DESIGN

def _elements(topology, x_inductor, b_capacitor, q):
    inductor = complex(x_inductor / q, x_inductor)
    capacitor = complex(0, -1 / b_capacitor)
    series, shunt = (inductor, capacitor) if topology.startswith("series_l") else (capacitor, inductor)
    return series, shunt


def network(topology, x_inductor, b_capacitor, z_load, q):
    """Input impedance and the share of input power that reaches the load."""
    series, shunt = _elements(topology, x_inductor, b_capacitor, q)
    if topology.endswith("source"):
        # shunt element at the source side, series element toward the load
        z_branch = series + z_load
        z_in = 1 / (1 / shunt + 1 / z_branch)
        current = (z_in / z_branch)
        load_power = abs(current) ** 2 * z_load.real
    else:
        # shunt element across the load, series element toward the source
        z_parallel = 1 / (1 / shunt + 1 / z_load)
        z_in = series + z_parallel
        voltage = z_parallel
        load_power = abs(voltage) ** 2 * (1 / z_load).real
    return z_in, load_power / z_in.real


def _lossless_start(topology, z_load, source):
    """Reactances of the lossless L-match, or None where this topology cannot match the load."""
    r, x = z_load.real, z_load.imag
    y = 1 / z_load
    g, b = y.real, y.imag
    if topology.endswith("source"):
        if r >= source:
            return None
        q = math.sqrt(r * (source - r))
        sign = 1 if topology.startswith("series_l") else -1
        total = sign * q
        x_series = total - x
        b_shunt = total / (r * r + total * total)
    else:
        if g >= 1 / source:
            return None
        p = math.sqrt(g / source - g * g)
        sign = 1 if topology.startswith("series_l") else -1
        total = sign * p
        b_shunt = total - b
        x_series = total / (g * g + total * total)
    if topology.startswith("series_l"):
        x_inductor, b_capacitor = x_series, b_shunt
    else:
        x_inductor, b_capacitor = -1 / b_shunt, -1 / x_series
    if x_inductor <= 0 or b_capacitor <= 0:
        return None
    return x_inductor, b_capacitor


TOPOLOGIES = ("series_l_shunt_c_source", "series_l_shunt_c_load",
              "series_c_shunt_l_source", "series_c_shunt_l_load")


def design_lmatch(z_load, frequency=FREQUENCY, q=INDUCTOR_Q, source=SOURCE_OHM):
    """L-match from source to z_load with a lossy inductor; the valid topology that loses least."""
    z_load = complex(z_load)
    if z_load.real <= 0:
        raise ValueError(f"load {z_load} has no resistive part")
    omega = 2 * math.pi * frequency
    best = None
    for topology in TOPOLOGIES:
        start = _lossless_start(topology, z_load, source)
        if start is None:
            continue
        values = np.array(start, dtype=float)

        # Newton on the two reactances, so the inductor's own loss is absorbed into the match
        for _ in range(50):
            z_in, _ = network(topology, values[0], values[1], z_load, q)
            residual = np.array([z_in.real - source, z_in.imag])
            if abs(residual[0]) < 1e-9 * source and abs(residual[1]) < 1e-9 * source:
                break
            jacobian = np.empty((2, 2))
            for column in range(2):
                step = values.copy()
                step[column] *= 1 + 1e-7
                z_step, _ = network(topology, step[0], step[1], z_load, q)
                jacobian[:, column] = [(z_step.real - z_in.real) / (step[column] - values[column]),
                                       (z_step.imag - z_in.imag) / (step[column] - values[column])]
            values = values - np.linalg.solve(jacobian, residual)
            if values[0] <= 0 or values[1] <= 0:
                break
        z_in, efficiency = network(topology, values[0], values[1], z_load, q)
        if values[0] <= 0 or values[1] <= 0 or abs(z_in - source) > 1e-6 * source:
            continue
        result = {
            "topology": topology,
            "inductance": values[0] / omega,
            "resistance": values[0] / q,
            "capacitance": values[1] / omega,
            "efficiency": efficiency,
        }
        if best is None or efficiency > best["efficiency"]:
            best = result
    if best is None:
        raise ValueError(f"no L-match reaches load {z_load}")
    return best


def load_with_pad(z_multiplier, frequency=FREQUENCY, pad=PAD_FARAD):
    """Multiplier input in parallel with the pad, ESD and bond capacitance."""
    return 1 / (1 / complex(z_multiplier) + 2j * math.pi * frequency * pad)


# NETLISTS

def match_netlist(design, conditions):
    lines = ["* Generated by scripts/tune_match.py, do not edit",
             f"* Tuned at {conditions}",
             f"* Load at rf with the pad: {conditions_load(design)}",
             ".subckt match ant rf gnd"]
    inductance = f"{design['inductance'] * 1e9:.4f}n"
    resistance = f"{design['resistance']:.4f}"
    capacitance = f"{design['capacitance'] * 1e12:.4f}p"
    topology = design["topology"]
    series_node, shunt_node = ("ant", "rf") if topology.endswith("load") else ("rf", "ant")
    if topology.startswith("series_l"):
        lines += [f"lmatch ant mid {inductance}",
                  f"rloss mid rf {resistance} $ inductor Q {INDUCTOR_Q:g} at 2.45 GHz",
                  f"cmatch {shunt_node} gnd {capacitance}"]
    else:
        lines += [f"cmatch ant rf {capacitance}",
                  f"lmatch {shunt_node} mid {inductance}",
                  f"rloss mid gnd {resistance} $ inductor Q {INDUCTOR_Q:g} at 2.45 GHz"]
    lines += [f"cpad rf gnd {PAD_FARAD * 1e15:g}f $ pad, ESD and bond capacitance",
              ".ends"]
    del series_node
    return "\n".join(lines) + "\n"


def conditions_load(design):
    z = design.get("load")
    if z is None:
        return "not recorded"
    return f"{z.real:.2f} {'+' if z.imag >= 0 else '-'} j{abs(z.imag):.2f} ohm, efficiency {design['efficiency']:.3f}"


def tuning_deck(match_path, data_path, prf_dbm, vhold, stop, corner):
    amplitude = math.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (prf_dbm / 10))
    ic_h = " ".join(f"v(xdut.h{i})={vhold * i / 8:.4f}" for i in range(1, 8))
    ic_a = " ".join(f"v(xdut.a{i})={vhold * (i - 0.5) / 8:.4f}" for i in range(1, 9))
    return f"""match tuning run
.lib {KIT_LIB} {corner}
.include {ROOT / 'build' / 'multiplier.spice'}
.include {match_path}
.temp 27
vsource src 0 sin(0 {amplitude:.6f} {FREQUENCY:g})
rsource src ant {SOURCE_OHM:g}
xmatch ant rf 0 match
vin rf rfm 0
xdut rfm vstore 0 multiplier
vhold vstore 0 {vhold}
.ic {ic_h} {ic_a}
.control
set num_threads=1
save v(rf) i(vin)
tran 10.2p {stop:g} 0 10.2p uic
wrdata {data_path} v(rf) i(vin)
.endc
.end
"""


# TUNING LOOP

def measure_load(workdir, design, args, step):
    match_path = workdir / f"match_{step}.spice"
    data_path = workdir / f"rf_{step}.dat"
    deck_path = workdir / f"tune_{step}.sp"
    match_path.write_text(match_netlist(design, "tuning step"))
    deck_path.write_text(tuning_deck(match_path, data_path, args.prf_dbm, args.vhold, args.stop, args.corner))
    if data_path.exists():
        data_path.unlink()
    run = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=workdir,
                         capture_output=True, text=True, timeout=3600)
    (workdir / f"tune_{step}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not data_path.exists():
        raise RuntimeError(f"ngspice failed, see {workdir / f'tune_{step}.log'}")
    columns = read_columns(data_path.read_text(), 4)
    time, voltage, current = columns[:, 0], columns[:, 1], columns[:, 3]
    v1 = fundamental(time, voltage, FREQUENCY, args.periods)
    i1 = fundamental(time, current, FREQUENCY, args.periods)
    return v1 / i1


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--prf-dbm", type=float, default=-15.0)
    parser.add_argument("--vhold", type=float, default=1.65)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--stop", type=float, default=60e-9, help="transient length in s")
    parser.add_argument("--periods", type=int, default=40, help="averaging window in RF periods")
    parser.add_argument("--start", type=complex, default=complex(30, -280),
                        help="first guess of the multiplier input impedance in ohm")
    parser.add_argument("--tolerance", type=float, default=0.005)
    parser.add_argument("--iterations", type=int, default=8)
    parser.add_argument("--output", default=str(ROOT / "spice" / "match.spice"))
    args = parser.parse_args(argv)

    if not (ROOT / "build" / "multiplier.spice").exists():
        sys.exit("build/multiplier.spice is missing, run make build/multiplier.spice")
    workdir = ROOT / "build" / "tune_match"
    workdir.mkdir(parents=True, exist_ok=True)

    z_multiplier = args.start
    design = design_lmatch(load_with_pad(z_multiplier))
    for step in range(1, args.iterations + 1):
        z_multiplier = measure_load(workdir, design, args, step)
        new = design_lmatch(load_with_pad(z_multiplier))
        change = max(abs(new["inductance"] / design["inductance"] - 1),
                     abs(new["capacitance"] / design["capacitance"] - 1))
        print(f"step {step}: Zin {z_multiplier.real:.1f}{z_multiplier.imag:+.1f}j ohm, "
              f"{new['topology']}, L {new['inductance'] * 1e9:.3f} nH, C {new['capacitance'] * 1e12:.4f} pF, "
              f"efficiency {new['efficiency']:.3f}, change {change:.4f}")
        new["load"] = load_with_pad(z_multiplier)
        design = new
        if change < args.tolerance:
            break
    else:
        sys.exit(f"match did not settle within {args.iterations} iterations")

    conditions = (f"{args.prf_dbm:g} dBm available, {args.corner}, 27 C, output held at {args.vhold:g} V, "
                  f"conjugate match to the multiplier's fundamental input impedance "
                  f"{z_multiplier.real:.2f}{z_multiplier.imag:+.2f}j ohm")
    Path(args.output).write_text(match_netlist(design, conditions))
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
