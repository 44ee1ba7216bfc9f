#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = 2.45e9
SOURCE_OHM = 50.0
STAGES = 8
NORTON_OFFSET = 0.05            # V either side of the regulation level
LOAD_STEP_SHARE = 0.2           # load step as a share of the shunt current
GUESS_CURRENT = 3e-6            # charging current of the first settling run
SUBCIRCUITS = ("clamp", "multiplier", "bias", "vref")


class LoopError(RuntimeError):
    pass


# LOOP MATH

def return_ratio(v_driver, v_load, i_injected, i_load):
    """Return ratio from a voltage and a current injection at one break.

    v_driver and v_load are the node voltages on either side of the series
    source in the voltage run; i_injected is the current pushed into the
    driver side and i_load the current that then flows into the load side.
    """
    v_driver = np.asarray(v_driver, dtype=complex)
    v_load = np.asarray(v_load, dtype=complex)
    i_injected = np.asarray(i_injected, dtype=complex)
    i_load = np.asarray(i_load, dtype=complex)
    if not (v_driver.shape == v_load.shape == i_injected.shape == i_load.shape):
        raise LoopError("injection runs differ in length")
    if v_driver.size == 0:
        raise LoopError("no injection data")
    if np.any(v_load == 0) or np.any(i_load == 0):
        raise LoopError("an injection run reads zero at the load side")
    t_voltage = -v_driver / v_load
    t_current = (i_injected - i_load) / i_load
    denominator = t_voltage + t_current + 2
    if np.any(denominator == 0):
        raise LoopError("injection runs do not combine")
    return (t_voltage * t_current - 1) / denominator


def crossovers(frequency, ratio):
    """Frequencies where |T| falls through 1, each with its phase margin in degrees."""
    frequency = np.asarray(frequency, dtype=float)
    ratio = np.asarray(ratio, dtype=complex)
    if frequency.size < 3 or frequency.shape != ratio.shape:
        raise LoopError("return ratio is too short or garbled")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(ratio)):
        raise LoopError("return ratio holds a non-finite value")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise LoopError("frequencies are not positive and rising")
    if ratio[0].real <= 0:
        raise LoopError("return ratio is not negative feedback at the lowest frequency")
    magnitude_db = 20 * np.log10(np.abs(ratio))
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    log_frequency = np.log10(frequency)
    found = []
    for index in range(frequency.size - 1):
        upper, lower = magnitude_db[index], magnitude_db[index + 1]
        if upper >= 0 > lower:
            share = upper / (upper - lower)
            crossing = 10 ** (log_frequency[index] + share * (log_frequency[index + 1] - log_frequency[index]))
            angle = phase[index] + share * (phase[index + 1] - phase[index])
            found.append((crossing, 180 + angle))
    if not found:
        raise LoopError("return ratio never falls through 0 dB in the sweep")
    return found


def phase_margin(frequency, ratio):
    """Smallest phase margin over every 0 dB crossing, and the frequency where it falls."""
    found = crossovers(frequency, ratio)
    crossing, margin = min(found, key=lambda item: item[1])
    return margin, crossing


def period_average(time, signal, period, start, stop):
    """Mean of a signal over the whole periods that fit between start and stop."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size < 2 or time.shape != signal.shape:
        raise LoopError("waveform is too short or garbled")
    if np.any(np.diff(time) < 0):
        raise LoopError("time is not rising")
    if period <= 0:
        raise LoopError("period must be positive")
    start = max(start, time[0])
    stop = min(stop, time[-1])
    count = math.floor((stop - start) / period + 1e-9)
    if count < 1:
        raise LoopError("no whole period between the limits")
    end = stop
    begin = end - count * period
    grid = np.concatenate(([begin], time[(time > begin) & (time < end)], [end]))
    values = np.interp(grid, time, signal)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2 / (end - begin))


def norton(levels, currents):
    """Current at the middle level and output conductance, from a straight-line fit."""
    levels = np.asarray(levels, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if levels.size < 2 or levels.shape != currents.shape:
        raise LoopError("Norton fit needs at least two points")
    if not np.all(np.isfinite(currents)):
        raise LoopError("Norton currents hold a non-finite value")
    slope, intercept = np.polyfit(levels, currents, 1)
    conductance = -slope
    if conductance <= 0:
        raise LoopError(f"multiplier output current does not fall with voltage ({conductance:.3g} S)")
    middle = float(np.median(levels))
    return float(intercept + slope * middle), float(conductance)


def recovery_overshoot(time, signal, step_time):
    """Overshoot of the recovery after a step, in percent of the first excursion."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size < 10 or time.shape != signal.shape:
        raise LoopError("step waveform is too short or garbled")
    after = time > step_time
    if np.count_nonzero(after) < 10:
        raise LoopError("no record after the step")
    t_after = time[after]
    v_after = signal[after]
    tail = t_after >= t_after[0] + 0.9 * (t_after[-1] - t_after[0])
    final = float(np.mean(v_after[tail]))
    deviation = v_after - final
    first = int(np.argmax(np.abs(deviation)))
    excursion = deviation[first]
    if abs(excursion) < 1e-5:
        raise LoopError("the step moved the node by less than 10 uV")
    rest = -np.sign(excursion) * deviation[first:]
    overshoot = max(0.0, float(np.max(rest)))
    return 100 * overshoot / abs(excursion)


# NETLISTS

def subcircuit(text, name):
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*$", text, re.M | re.S | re.I)
    if match is None:
        raise LoopError(f"subcircuit {name} is not in the netlist")
    return match.group(0)


def broken_clamp(text):
    """Clamp with its shunt gate opened for injection, as subcircuit clamp_break."""
    lines = text.splitlines()
    header = lines[0].split()
    if header[:2] != [".subckt", "clamp"]:
        raise LoopError("clamp subcircuit header not understood")
    ports = header[2:]
    shunt = [index for index, line in enumerate(lines)
             if line[:1].lower() == "x" and len(line.split()) > 4
             and line.split()[1] == "vstore" and line.split()[2] == "shunt_gate"
             and "nfet" in line.split()[5].lower()]
    if len(shunt) != 1:
        raise LoopError(f"expected one shunt device on shunt_gate, found {len(shunt)}")
    fields = lines[shunt[0]].split()
    fields[2] = "gate_break"
    lines[shunt[0]] = " ".join(fields)
    lines[0] = ".subckt clamp_break " + " ".join(ports) + " vac=0 iac=0"
    end = len(lines) - 1
    lines[end:end] = ["vinj gate_break shunt_gate dc 0 ac {vac}",
                      "iinj 0 shunt_gate dc 0 ac {iac}"]
    lines[-1] = ".ends clamp_break"
    return "\n".join(lines) + "\n"


def stage_share(node):
    """Share of vstore that a multiplier node follows at low frequency, or None for an AC ground."""
    # an extracted net keeps its name, with pieces named NET__N
    node = node.lower().split("__")[0]
    if node in ("gnd", "0", "rf"):
        return None
    if node == "vstore":
        return 1.0
    found = re.fullmatch(r"([ah])(\d+)", node)
    if found is None:
        raise LoopError(f"multiplier capacitor on node {node}, whose share of vstore is unknown")
    index = int(found.group(2))
    return (index - 0.5) / STAGES if found.group(1) == "a" else index / STAGES


def chain_capacitors(text):
    """The multiplier's capacitors as seen from vstore, reflected by each node's share."""
    lines = []
    count = 0
    for line in text.splitlines()[1:]:
        fields = line.split()
        if not fields or fields[0].startswith(("*", ".")) or fields[0][0].lower() not in "xc":
            continue
        if fields[0][0].lower() == "x" and "cap_mim" not in line:
            continue
        shares = [stage_share(node) for node in fields[1:3]]
        if shares[0] is None and shares[1] is None:
            continue
        count += 1
        if shares[1] is not None and (shares[0] is None or shares[1] > shares[0]):
            shares.reverse()
            fields[1], fields[2] = fields[2], fields[1]
        high, low = shares[0], shares[1] or 0.0
        name = f"{fields[0]}_copy"
        if low == 0.0 and high == 1.0:
            lines.append(" ".join([name, "vstore", "0"] + fields[3:]))
            continue
        # a capacitor between two nodes that both follow vstore sees their difference
        weight = high - low
        lines += [f"e{count} top{count} 0 vstore 0 {weight:.6g}",
                  " ".join([name, f"top{count}", f"sense{count}"] + fields[3:]),
                  f"vsense{count} sense{count} 0 0",
                  f"f{count} vstore 0 vsense{count} {weight:.6g}"]
    if count == 0:
        raise LoopError("no capacitor found in the multiplier")
    return ".subckt chain_caps vstore\n" + "\n".join(lines) + "\n.ends chain_caps\n"


def loop_cell(norton_current, conductance, level, step_resistance):
    """Clamp with bias and vref, the multiplier as Norton source and capacitors, and a load step."""
    source = norton_current + conductance * level
    return f"""\
.subckt loop vstore step vac=0 iac=0
inorton 0 vstore dc {source:.6g}
rnorton vstore 0 {1 / conductance:.6g}
xcaps vstore chain_caps
xbias vstore 0 ib_ref ib_clamp ib_mon ready bias
xvref vstore 0 ib_ref vref vref
xmon_diode ib_mon ib_mon 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xclamp vstore 0 ib_clamp vref ready clamp_break vac={{vac}} iac={{iac}}
xswitch load step 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
rload vstore load {step_resistance:.6g}
.ends loop
"""


# SIMULATION

class Runner:
    def __init__(self, workdir, header):
        self.workdir = workdir
        self.header = header
        (workdir / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")

    def run(self, name, body):
        deck = self.workdir / f"{name}.sp"
        log = self.workdir / f"{name}.log"
        deck.write_text(f"{name}\n.include {self.header}\n{body}\n.end\n")
        try:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.workdir,
                                    capture_output=True, text=True, timeout=1800)
        except subprocess.TimeoutExpired as error:
            raise LoopError(f"{name}: ngspice timed out") from error
        log.write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise LoopError(f"{name}: ngspice exited with {result.returncode}, see {log}")
        for line in (result.stdout + result.stderr).splitlines():
            if re.search(r"\berror\b", line, re.I) and "errors" not in line.lower():
                raise LoopError(f"{name}: {line.strip()}")
        return result.stdout


def read_table(path, columns):
    """Columns of an ngspice wrdata file written with a single scale and vector names."""
    if not path.exists():
        raise LoopError(f"{path.name} was not written")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise LoopError(f"{path.name} holds no data")
    names = lines[0].split()
    try:
        data = np.array([[float(value) for value in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise LoopError(f"{path.name} has an unreadable line") from error
    if data.ndim != 2 or data.shape[1] != len(names):
        raise LoopError(f"{path.name} is garbled")
    try:
        return [data[:, names.index(column)] for column in columns]
    except ValueError as error:
        raise LoopError(f"{path.name} lacks a column: {error}") from error


def settle_level(runner, cells, current):
    """Level that the clamp holds when fed by a plain current into the chain's capacitors."""
    body = f"""{cells}
.subckt constant_source vstore
inorton 0 vstore dc {current:.6g}
xcaps vstore chain_caps
.ends constant_source
xsource vstore constant_source
xbias vstore 0 ib_ref ib_clamp ib_mon ready bias
xvref vstore 0 ib_ref vref vref
xmon_diode ib_mon ib_mon 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xclamp vstore 0 ib_clamp vref ready clamp_break
.control
set num_threads=1
save v(vstore)
tran 5n 30u 0 20n uic
meas tran level avg v(vstore) from=25u to=30u
meas tran lowest min v(vstore) from=25u to=30u
meas tran highest max v(vstore) from=25u to=30u
echo "result level $&level $&lowest $&highest"
.endc
"""
    values = result_line(runner.run("settle", body), "level", 3)
    if values[2] - values[1] > 0.01:
        raise LoopError(f"the clamp does not settle with {current * 1e6:.2f} uA ({values[1]:.3f} V to {values[2]:.3f} V)")
    return values[0]


def result_line(output, key, count):
    for line in output.splitlines():
        fields = line.split()
        if fields[:2] == ["result", key]:
            try:
                values = [float(value) for value in fields[2:]]
            except ValueError as error:
                raise LoopError(f"result {key} unreadable: {line}") from error
            if len(values) == count and all(math.isfinite(value) for value in values):
                return values
    raise LoopError(f"result {key} not found")


def multiplier_currents(runner, multiplier, match, levels, prf_dbm, stop, window):
    """Mean multiplier output current into each held level, over whole RF periods."""
    amplitude = math.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (prf_dbm / 10))
    parts = [f".include {match}", multiplier]
    columns = []
    for index, level in enumerate(levels):
        nodes = " ".join(f"v(xmult{index}.h{stage})={stage * level / STAGES:.6g}" for stage in range(1, STAGES))
        pumps = " ".join(f"v(xmult{index}.a{stage})={(stage - 0.5) * level / STAGES:.6g}"
                         for stage in range(1, STAGES + 1))
        parts += [f"vsource{index} src{index} 0 sin(0 {amplitude:.6g} {FREQUENCY:g})",
                  f"rsource{index} src{index} ant{index} {SOURCE_OHM:g}",
                  f"xmatch{index} ant{index} rf{index} 0 match",
                  f"xmult{index} rf{index} out{index} 0 multiplier",
                  f"vhold{index} held{index} 0 {level:.6g}",
                  f"rhold{index} held{index} out{index} 10",
                  f".ic v(out{index})={level:.6g} {nodes} {pumps}"]
        columns.append(f"i(vhold{index})")
    step = 1 / FREQUENCY / 40
    parts += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(columns),
              f"tran {step:.4g} {stop:.4g} {stop - window:.4g} {step:.4g} uic",
              "wrdata norton.txt " + " ".join(columns), ".endc"]
    runner.run("norton", "\n".join(parts))
    table = read_table(runner.workdir / "norton.txt", ["time"] + columns)
    time = table[0]
    period = 1 / FREQUENCY
    currents = []
    for column in table[1:]:
        # the multiplier's output flows on through the hold source to ground
        early = period_average(time, column, period, stop - window, stop - window / 2)
        late = period_average(time, column, period, stop - window / 2, stop)
        if abs(late - early) > 0.03 * abs(late) + 20e-9:
            raise LoopError(f"multiplier current still moving ({early * 1e6:.3f} uA then {late * 1e6:.3f} uA)")
        currents.append(late)
    return currents


def step_run(runner, cells, level, step_time, stop):
    """Transient of the loop cell with a load step; returns time, vstore and the node state before the step."""
    body = f"""{cells}
xa vstore step loop
vgate drive 0 pwl(0 0 {step_time:.4g} 0 {step_time + 5e-9:.4g} {level:.4g})
rgate drive step 1k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save all
tran 5n {stop:.4g} 0 20n uic
wrdata step.txt v(vstore)
set filetype=ascii
write state.raw
.endc
"""
    runner.run("step", body)
    time, vstore = read_table(runner.workdir / "step.txt", ["time", "v(vstore)"])
    state = read_state(runner.workdir / "state.raw", step_time - 50e-9)
    return time, vstore, state


def read_state(path, when):
    """Node voltages of an ASCII raw file at the last point before a time."""
    if not path.exists():
        raise LoopError("state.raw was not written")
    text = path.read_text().splitlines()
    try:
        count = int(next(line for line in text if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in text if line.startswith("No. Points:")).split(":")[1])
        names_at = text.index("Variables:") + 1
        values_at = text.index("Values:") + 1
    except (StopIteration, ValueError) as error:
        raise LoopError("state.raw is garbled") from error
    names = [text[names_at + index].split()[1] for index in range(count)]
    flat = []
    for line in text[values_at:]:
        fields = line.split()
        if not fields:
            continue
        flat.append(float(fields[-1]))
    if len(flat) != count * points:
        raise LoopError("state.raw is truncated")
    data = np.array(flat).reshape(points, count)
    time = data[:, names.index("time")]
    before = np.nonzero(time <= when)[0]
    if before.size == 0:
        raise LoopError("state.raw ends before the step")
    row = data[before[-1]]
    state = {}
    for name, value in zip(names, row):
        found = re.fullmatch(r"v\((.+)\)", name, re.I)
        if found and found.group(1) not in ("drive", "step"):
            state[found.group(1)] = value
        elif not name.startswith(("i(", "time")) and "#" not in name and "(" not in name:
            if name not in ("drive", "step"):
                state[name] = value
    if not state:
        raise LoopError("state.raw holds no node voltage")
    return state


def return_ratio_run(runner, cells, state, level):
    """AC sweep of two copies of the loop cell, one per injection, from the settled state."""
    nodesets = []
    for node, value in state.items():
        if node.startswith("xa."):
            for copy in ("xv", "xi"):
                nodesets.append(f"v({copy}{node[2:]})={value:.6g}")
        elif node == "vstore":
            nodesets += [f"v(vstore_v)={value:.6g}", f"v(vstore_i)={value:.6g}"]
    lines = [cells,
             "xv vstore_v 0 loop vac=1 iac=0",
             "xi vstore_i 0 loop vac=0 iac=1"]
    for start in range(0, len(nodesets), 8):
        lines.append(".nodeset " + " ".join(nodesets[start:start + 8]))
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "op",
              "echo \"result level $&v(vstore_v) $&v(vstore_i)\"",
              "ac dec 20 0.1 10g",
              "let vx_re = real(v(xv.xclamp.shunt_gate))",
              "let vx_im = imag(v(xv.xclamp.shunt_gate))",
              "let vy_re = real(v(xv.xclamp.gate_break))",
              "let vy_im = imag(v(xv.xclamp.gate_break))",
              # the series source reads the current that flows from the load side into it
              "let il_re = -real(i(v.xi.xclamp.vinj))",
              "let il_im = -imag(i(v.xi.xclamp.vinj))",
              "wrdata ratio.txt vx_re vx_im vy_re vy_im il_re il_im",
              ".endc"]
    output = runner.run("ratio", "\n".join(lines))
    levels = result_line(output, "level", 2)
    # the divider's DC tap creeps for milliseconds after a transient, so the levels differ by a few mV
    for found in levels:
        if abs(found - level) > NORTON_OFFSET:
            raise LoopError(f"AC operating point at {found:.4f} V lies outside the Norton points around {level:.4f} V")
    table = read_table(runner.workdir / "ratio.txt",
                       ["frequency", "vx_re", "vx_im", "vy_re", "vy_im", "il_re", "il_im"])
    frequency = table[0]
    v_driver = table[1] + 1j * table[2]
    v_load = table[3] + 1j * table[4]
    i_load = table[5] + 1j * table[6]
    return frequency, return_ratio(v_driver, v_load, np.ones_like(i_load), i_load)


# MAIN

def environment(name):
    value = os.environ.get(name)
    if value is None:
        raise LoopError(f"{name} is not set")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description="clamp loop margin and load step at one corner")
    parser.add_argument("--match", default=str(ROOT / "spice" / "match.spice"))
    parser.add_argument("--rf-stop", type=float, default=1.0e-6, help="length of the Norton transient")
    args = parser.parse_args(argv)

    try:
        header = Path(environment("SIGNOFF_HEADER"))
        netlist_path = Path(environment("SIGNOFF_NETLIST"))
        workdir = Path(environment("SIGNOFF_DIR"))
        prf_dbm = float(environment("SIGNOFF_PRF_DBM")) + float(os.environ.get("SIGNOFF_RF_OFFSET_DB", "0"))
        match = Path(args.match)
        if not match.exists():
            raise LoopError(f"{match} is missing")
        text = netlist_path.read_text()
        blocks = {name: subcircuit(text, name) for name in SUBCIRCUITS}
        workdir.mkdir(parents=True, exist_ok=True)
        runner = Runner(workdir, header)
        base = "\n".join([blocks["clamp"], broken_clamp(blocks["clamp"]), blocks["bias"],
                          blocks["vref"], chain_capacitors(blocks["multiplier"])])

        # REGULATION LEVEL
        first_level = settle_level(runner, base, GUESS_CURRENT)
        print(f"first_level_v = {first_level:.5g}")

        # NORTON EQUIVALENT
        levels = [first_level - NORTON_OFFSET, first_level, first_level + NORTON_OFFSET]
        currents = multiplier_currents(runner, blocks["multiplier"], match, levels, prf_dbm, args.rf_stop, 0.4e-6)
        current, conductance = norton(levels, currents)
        if current <= 0:
            raise LoopError(f"multiplier gives {current * 1e6:.3f} uA at the regulation level")
        for level, value in zip(levels, currents):
            print(f"norton_level_v = {level:.5g}")
            print(f"imult_ua = {value * 1e6:.5g}")
        print(f"norton_ua = {current * 1e6:.5g}")
        print(f"norton_us = {conductance * 1e6:.5g}")

        # LOAD STEP
        step_resistance = first_level / (LOAD_STEP_SHARE * current)
        cells = base + loop_cell(current, conductance, first_level, step_resistance)
        step_time, stop = 40e-6, 80e-6
        time, vstore, state = step_run(runner, cells, first_level, step_time, stop)
        before = (time > step_time - 2e-6) & (time <= step_time)
        level = float(np.mean(vstore[before]))
        if np.ptp(vstore[before]) > 2e-3:
            raise LoopError("the node is not settled before the load step")
        if abs(level - first_level) > NORTON_OFFSET:
            raise LoopError(f"settled level {level:.3f} V lies outside the Norton points")
        overshoot = recovery_overshoot(time, vstore, step_time)
        print(f"v_reg_v = {level:.5g}")
        print(f"step_overshoot_pct = {overshoot:.4g}")

        # RETURN RATIO
        frequency, ratio = return_ratio_run(runner, cells, state, first_level)
        np.savetxt(workdir / "return_ratio.txt",
                   np.column_stack([frequency, 20 * np.log10(np.abs(ratio)), np.degrees(np.unwrap(np.angle(ratio)))]),
                   header="frequency_hz magnitude_db phase_deg")
        margin, crossing = phase_margin(frequency, ratio)
        print(f"dc_gain_db = {20 * math.log10(abs(ratio[0])):.4g}")
        print(f"pm_deg = {margin:.4g}")
        print(f"ugf_hz = {crossing:.4g}")
    except (LoopError, OSError) as error:
        print(f"clamp_loop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
