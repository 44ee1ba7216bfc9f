#!/usr/bin/env python3
"""Tune the board L-match on the multiplier in large signal and write spice/match.spice."""

import argparse
import itertools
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
KIT_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"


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


def fundamental(time, signal, frequency, periods, harmonic=1):
    """Complex amplitude at frequency over the last whole periods of the record (x = Re(P exp(jwt))).

    harmonic=0 gives the mean instead.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if periods < 1 or frequency <= 0:
        raise ValueError("the window needs at least one period of a positive frequency")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError("record holds a value that is not finite")
    if time.shape != signal.shape or time.size < 2:
        raise ValueError("time and signal must be equal-length records")
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise ValueError("time must not run backwards")
    window = periods / frequency
    start = time[-1] - window
    if start < time[0] - 1e-18:
        raise ValueError("record shorter than the averaging window")

    # resample onto a fine uniform grid so the integral covers whole periods exactly
    points = max(64 * periods, 4 * np.count_nonzero(time >= start))
    grid = np.linspace(start, time[-1], int(points) + 1)
    values = np.interp(grid, time, signal)
    rotated = values * np.exp(-2j * np.pi * harmonic * frequency * grid)
    integral = np.sum((rotated[1:] + rotated[:-1]) * np.diff(grid)) / 2
    return (2 if harmonic else 1) * integral / window


def mean_over_periods(time, signal, frequency, periods):
    """Mean of the signal over the last whole periods of the record."""
    dc = fundamental(time, signal, frequency, periods, harmonic=0)
    return dc.real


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
        current = z_in / z_branch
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


def element_design(topology, inductance, capacitance, z_load, frequency=FREQUENCY, q=INDUCTOR_Q):
    """A match of given element values, with its input impedance and the share of power that reaches z_load."""
    if topology not in TOPOLOGIES:
        raise ValueError(f"unknown topology {topology}")
    if inductance <= 0 or capacitance <= 0:
        raise ValueError("element values must be positive")
    omega = 2 * math.pi * frequency
    z_in, efficiency = network(topology, omega * inductance, omega * capacitance, complex(z_load), q)
    return {"topology": topology, "inductance": inductance, "resistance": omega * inductance / q,
            "capacitance": capacitance, "efficiency": efficiency, "z_in": z_in}


def lmatch_designs(z_load, frequency=FREQUENCY, q=INDUCTOR_Q, source=SOURCE_OHM, topologies=TOPOLOGIES):
    """Every topology that matches z_load to the source with a lossy inductor."""
    z_load = complex(z_load)
    if not z_load.real > 0:
        raise ValueError(f"load {z_load} has no resistive part")
    omega = 2 * math.pi * frequency
    designs = []
    for topology in topologies:
        if topology not in TOPOLOGIES:
            raise ValueError(f"unknown topology {topology}")
        start = _lossless_start(topology, z_load, source)
        if start is None:
            continue
        values = np.array(start, dtype=float)

        # Newton on the two reactances, so the inductor's own loss is absorbed into the match
        for _ in range(50):
            z_in, _ = network(topology, values[0], values[1], z_load, q)
            residual = np.array([z_in.real - source, z_in.imag])
            if np.all(np.abs(residual) < 1e-9 * source):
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
        if values[0] <= 0 or values[1] <= 0:
            continue
        design = element_design(topology, values[0] / omega, values[1] / omega, z_load, frequency, q)
        if abs(design["z_in"] - source) > 1e-6 * source:
            continue
        designs.append(design)
    return designs


def pick_best(candidates, key):
    """The candidate with the highest key; the first of equals."""
    best = None
    for candidate in candidates:
        value = candidate[key]
        if not math.isfinite(value):
            raise ValueError(f"{key} is not finite: {value}")
        if best is None or value > best[key]:
            best = candidate
    if best is None:
        raise ValueError("no candidate to pick from")
    return best


def design_lmatch(z_load, frequency=FREQUENCY, q=INDUCTOR_Q, source=SOURCE_OHM, topologies=TOPOLOGIES):
    """L-match from source to z_load with a lossy inductor; the valid topology that loses least."""
    designs = lmatch_designs(z_load, frequency, q, source, topologies)
    if not designs:
        raise ValueError(f"no L-match reaches load {complex(z_load)}")
    return pick_best(designs, "efficiency")


def maximize(function, start, scale, evaluations):
    """Nelder-Mead search for the largest value of function, bounded by a count of evaluations."""
    points = [np.asarray(start, dtype=float)]
    for index in range(len(start)):
        point = points[0].copy()
        point[index] += scale
        points.append(point)
    values = [function(point) for point in points]
    count = len(points)
    while count < evaluations:
        order = np.argsort(values)[::-1]
        points = [points[i] for i in order]
        values = [values[i] for i in order]
        centre = np.mean(points[:-1], axis=0)
        reflected = centre + (centre - points[-1])
        value = function(reflected)
        count += 1
        if value > values[0] and count < evaluations:
            expanded = centre + 2 * (centre - points[-1])
            expanded_value = function(expanded)
            count += 1
            points[-1], values[-1] = (expanded, expanded_value) if expanded_value > value else (reflected, value)
        elif value > values[-2]:
            points[-1], values[-1] = reflected, value
        else:
            contracted = centre + 0.5 * (points[-1] - centre)
            contracted_value = function(contracted)
            count += 1
            if contracted_value > values[-1]:
                points[-1], values[-1] = contracted, contracted_value
            else:
                # shrink toward the best point
                for index in range(1, len(points)):
                    if count >= evaluations:
                        break
                    points[index] = points[0] + 0.5 * (points[index] - points[0])
                    values[index] = function(points[index])
                    count += 1
    best = int(np.argmax(values))
    return points[best], values[best]


def load_with_pad(z_multiplier, frequency=FREQUENCY, pad=PAD_FARAD):
    """Multiplier input in parallel with the pad, ESD and bond capacitance."""
    return 1 / (1 / complex(z_multiplier) + 2j * math.pi * frequency * pad)


# NETLISTS

def match_netlist(design, conditions):
    lines = [f"* Generated by scripts/tune_match.py at {conditions}",
             ".subckt match ant rf gnd"]
    inductance = f"{design['inductance'] * 1e9:.4f}n"
    resistance = f"{design['resistance']:.4f}"
    capacitance = f"{design['capacitance'] * 1e12:.4f}p"
    topology = design["topology"]
    shunt_node = "rf" if topology.endswith("load") else "ant"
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
    return "\n".join(lines) + "\n"


def model_lines(corner):
    """The kit's device models at a process corner with nominal passives.

    The continuous files are included one by one because the kit's .lib call takes several seconds
    for each run.
    """
    if corner not in ("tt", "ss", "ff", "sf", "fs"):
        raise ValueError(f"unknown process corner {corner}")
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    files = [f"continuous/parameters_fet_{corner}.spice", "continuous/parameters_res_nom.spice",
             "continuous/parameters_cap_nom.spice"]
    files += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{corner}.spice", f"corners/{corner}/specialized_cells.spice",
              "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice"]
    for name in files:
        if not (KIT_MODELS / name).exists():
            raise FileNotFoundError(KIT_MODELS / name)
        lines.append(f".include {KIT_MODELS / name}")
    return "\n".join(lines)


def tuning_deck(match_path, data_path, prf_dbm, vhold, stop, corner, netlist):
    amplitude = math.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (prf_dbm / 10))
    ic_h = " ".join(f"v(xdut.h{i})={vhold * i / 8:.4f}" for i in range(1, 8))
    ic_a = " ".join(f"v(xdut.a{i})={vhold * (i - 0.5) / 8:.4f}" for i in range(1, 9))
    return f"""match tuning run
{model_lines(corner)}
.include {netlist}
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
save v(rf) i(vin) i(vhold)
tran 10.2p {stop:g} 0 10.2p uic
wrdata {data_path} v(rf) i(vin) i(vhold)
.endc
.end
"""


# TUNING LOOP

def measure(workdir, design, args, step):
    """Fundamental input impedance of the multiplier, mean power into rf and mean current into the held node."""
    match_path = workdir / f"match_{step}.spice"
    data_path = workdir / f"rf_{step}.dat"
    deck_path = workdir / f"tune_{step}.sp"
    match_path.write_text(match_netlist(design, "tuning step"))
    deck_path.write_text(tuning_deck(match_path, data_path, args.prf_dbm, args.vhold, args.stop, args.corner,
                                     Path(args.netlist).resolve()))
    if data_path.exists():
        data_path.unlink()
    run = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=workdir,
                         capture_output=True, text=True, timeout=600)
    (workdir / f"tune_{step}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not data_path.exists():
        raise RuntimeError(f"ngspice failed, see {workdir / f'tune_{step}.log'}")
    columns = read_columns(data_path.read_text(), 6)
    time, voltage, current, held = columns[:, 0], columns[:, 1], columns[:, 3], columns[:, 5]
    v1 = fundamental(time, voltage, FREQUENCY, args.periods)
    i1 = fundamental(time, current, FREQUENCY, args.periods)
    power = mean_over_periods(time, voltage * current, FREQUENCY, args.periods)
    return {"z_multiplier": v1 / i1, "power": power, "current": mean_over_periods(time, held, FREQUENCY, args.periods)}


def figures(result):
    return f"{result['power'] * 1e6:.2f} uW into rf, {result['current'] * 1e6:.3f} uA out"


def describe(design):
    return (f"{design['topology']}, L {design['inductance'] * 1e9:.3f} nH, "
            f"C {design['capacitance'] * 1e12:.4f} pF")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--prf-dbm", type=float, default=-15.0)
    parser.add_argument("--vhold", type=float, default=1.1)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--stop", type=float, default=60e-9, help="transient length in s")
    parser.add_argument("--periods", type=int, default=40, help="averaging window in RF periods")
    parser.add_argument("--start", type=complex, default=complex(30, -280),
                        help="first guess of the multiplier input impedance in ohm")
    parser.add_argument("--tolerance", type=float, default=0.005)
    parser.add_argument("--iterations", type=int, default=8)
    parser.add_argument("--objective", choices=("power", "current"), default="current",
                        help="what the search maximizes: power into rf or current into the held node")
    parser.add_argument("--scan", type=int, default=8, help="steps of a factor 2 in resistance before the search")
    parser.add_argument("--evaluations", type=int, default=20, help="transients in the search for the most power")
    parser.add_argument("--output", default=str(ROOT / "spice" / "match.spice"))
    parser.add_argument("--netlist", default=str(ROOT / "build" / "multiplier.spice"))
    parser.add_argument("--workdir", default=str(ROOT / "build" / "tune_match"))
    args = parser.parse_args(argv)

    if not Path(args.netlist).exists():
        sys.exit(f"{args.netlist} is missing, run make build/multiplier.spice")
    workdir = Path(args.workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    runs = itertools.count(1)

    # SMALL-DRIVE CONJUGATE MATCH
    z_multiplier = args.start
    design = design_lmatch(load_with_pad(z_multiplier))
    for step in range(1, args.iterations + 1):
        result = measure(workdir, design, args, next(runs))
        z_multiplier, power = result["z_multiplier"], result["power"]
        new = design_lmatch(load_with_pad(z_multiplier))
        change = max(abs(new["inductance"] / design["inductance"] - 1),
                     abs(new["capacitance"] / design["capacitance"] - 1))
        print(f"conjugate {step}: Zin {z_multiplier.real:.1f}{z_multiplier.imag:+.1f}j ohm, "
              f"{power * 1e6:.2f} uW into rf, next {describe(new)}, change {change:.4f}")
        design = new
        if change < args.tolerance:
            break
    else:
        sys.exit(f"match did not settle within {args.iterations} iterations")

    # LARGE-SIGNAL SEARCH
    # The multiplier's input resistance rises as its drive falls, so the conjugate fixed point sits
    # at a weak drive and delivers a fraction of the reachable output. The search moves the impedance
    # that the match is designed for, so every trial still matches 50 ohm to some load, and keeps
    # each topology apart because the output jumps where the best one changes.
    trials = {}

    def score(point, topology):
        target = complex(math.exp(point[0]), 100 * point[1])
        designs = lmatch_designs(load_with_pad(target), topologies=(topology,))
        if not designs:
            return -math.inf
        trial = designs[0]
        trial.update(measure(workdir, trial, args, next(runs)), target=target)
        trials[(topology, *point)] = trial
        print(f"search: designed for {target.real:.1f}{target.imag:+.1f}j ohm, {describe(trial)}, {figures(trial)}")
        return trial[args.objective]

    # a coarse scan of the resistance first, because the power has more than one peak
    for topology in TOPOLOGIES:
        for step in range(args.scan):
            score([math.log(z_multiplier.real) + 0.7 * step, z_multiplier.imag / 100], topology)
    if not trials:
        sys.exit("no match was found for the scanned loads")
    topology, *start = max(trials, key=lambda key: trials[key][args.objective])
    maximize(lambda point: score(point, topology), start, 0.3, args.evaluations)

    # The best target often lies where this topology stops reaching 50 ohm, so the last search
    # moves the two elements themselves.
    def score_elements(point):
        trial = element_design(topology, math.exp(point[0]), math.exp(point[1]), 50.0)
        trial.update(measure(workdir, trial, args, next(runs)))
        trials[(topology, "elements", *point)] = trial
        print(f"refine: {describe(trial)}, {figures(trial)}")
        return trial[args.objective]

    best = pick_best([trial for key, trial in trials.items() if key[0] == topology], args.objective)
    maximize(score_elements, [math.log(best["inductance"]), math.log(best["capacitance"])], 0.1, args.evaluations)
    design = pick_best(trials.values(), args.objective)

    z_best = design["z_multiplier"]
    conditions = (f"{args.prf_dbm:g} dBm available, {args.corner}, 27 C, output held at {args.vhold:g} V, most {args.objective}: "
                  f"{figures(design)}, multiplier input {z_best.real:.1f}{z_best.imag:+.1f}j ohm "
                  f"at the fundamental")
    Path(args.output).write_text(match_netlist(design, conditions))
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
