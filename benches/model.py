#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py   block runs, model prediction and whole-circuit comparison
# ------------------------------------------------------------------------------
"""Command bench of the output current model.

Runs in $SIGNOFF_DIR, one ngspice deck after the other, every deck built on
$SIGNOFF_HEADER and $SIGNOFF_NETLIST. The block runs use the reference clock
(1 MHz, duties 0.45, 0.5 and 0.55) whatever the bench's own clock, so a run
at another clock or duty holds the model's scaling against the transistors.
"""

import math
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy as np

# The package model/ comes first, ahead of this file's own name.
ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import noise, pudscbias  # noqa: E402

DECKS = ROOT / "benches" / "model"

REFERENCE_CLOCK = 1e6
LOOP_PERIODS = 10
AVERAGED_PERIODS = 2
SWITCH_PERIODS = 3

# phase edges, near those of the phase logic at every corner
PHASE_LATE = 1e-9
PHASE_GAP = 1e-9
PHASE_GATE = 0.2e-9
PHASE_EDGE = 0.1e-9

# lines of an ngspice log that void its results
SPICE_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                         r"interrupted due to error|Timestep too small|no such command|"
                         r"^Undefined parameter|Unable to open input file|measure .* failed", re.M | re.I)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading ngspice output
# ------------------------------------------------------------------------------

def read_figures(text, names):
    """The values printed as "name = number" for each of names, exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"{name} = {value} is not a number") from None
        if not math.isfinite(number):
            raise BenchError(f"{name} = {value} is not finite")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"missing figures: {', '.join(missing)}")
    return found


def read_table(path, columns):
    """A wrdata file as an array of rows, each (x, y1, x, y2, ...) reduced to
    (x, y1, y2, ...), with columns vectors."""
    path = pathlib.Path(path)
    if not path.exists():
        raise BenchError(f"missing table {path.name}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * columns:
            raise BenchError(f"{path.name}:{number}: {len(fields)} fields, {2 * columns} expected")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path.name}:{number}: not a number row") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path.name}:{number}: value not finite")
        rows.append([values[0]] + values[1::2])
    if len(rows) < 3:
        raise BenchError(f"{path.name}: too few rows")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise BenchError(f"{path.name}: first column does not increase")
    return table


def check_log(text, deck):
    errors = [line.strip() for line in text.splitlines() if SPICE_ERROR.search(line)]
    if errors:
        raise BenchError(f"{deck}: {errors[0][:160]}")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def phase_sources(vdd, fclk, duty):
    """ph1, ph1d, ph2 and ph2d as the phase logic makes them from a clock that
    rises at every period start, with ph1 high at t = 0."""
    period = 1.0 / fclk
    rise_1 = PHASE_GATE + PHASE_LATE + PHASE_GAP
    fall_1 = duty * period + PHASE_GATE
    rise_2 = fall_1 + PHASE_LATE + PHASE_GAP
    fall_2 = period + PHASE_GATE
    low_1 = period - (fall_1 - rise_1) - 2 * PHASE_EDGE
    high_2 = fall_2 - rise_2 - PHASE_EDGE

    def pulse(first, second, delay, width):
        return f"PULSE({first} {second} {delay:.6g} {PHASE_EDGE:g} {PHASE_EDGE:g} {width:.6g} {period:.6g})"

    sources = {
        "ph1": pulse(vdd, 0, fall_1, low_1),
        "ph1d": pulse(vdd, 0, fall_1 + PHASE_LATE, low_1),
        "ph2": pulse(0, vdd, rise_2, high_2),
        "ph2d": pulse(0, vdd, rise_2 + PHASE_LATE, high_2),
    }
    lines = ["* phases",
             f"* Each late phase trails its early phase by {PHASE_LATE:g} s and the other group",
             f"* starts {PHASE_GAP:g} s after it, near the phase logic at every corner. A",
             "* nanosecond more or less moves the sampled charge by under 0.01%."]
    lines += [f"V{name:<7} {name}_s 0 {source}" for name, source in sources.items()]
    lines += [f"R{name:<7} {name}_s {name} 1k" for name in sources]
    lines += [f"Rw_{name:<5} {name} {name}_c 15" for name in list(sources) + ["fast"]]
    lines += [f"Cw_{name:<5} {name}_c 0 15f" for name in list(sources) + ["fast"]]
    return "\n".join(lines)


def write_deck(workdir, template, name, values):
    text = (DECKS / template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    leftover = re.findall(r"@\w+@", text)
    if leftover:
        raise BenchError(f"{template}: no value for {', '.join(sorted(set(leftover)))}")
    path = pathlib.Path(workdir) / name
    path.write_text(text)
    return path


def run_deck(workdir, deck, timings, tables=()):
    """Run one deck, after removing the tables it writes, so a stale file can
    never stand in for a failed run."""
    for table in tables:
        (pathlib.Path(workdir) / table).unlink(missing_ok=True)
    log = deck.with_suffix(".log")
    start = time.monotonic()
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, stdout=handle,
                              stderr=subprocess.STDOUT)
    timings.append((deck.stem, time.monotonic() - start))
    text = log.read_text(errors="replace")
    check_log(text, deck.name)
    if done.returncode != 0:
        raise BenchError(f"{deck.name}: ngspice exit code {done.returncode}")
    return text


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------

def mirror_run(context):
    deck = write_deck(context["dir"], "mirror.sp", "mirror.sp", context["files"])
    figures = read_figures(run_deck(context["dir"], deck, context["timings"], ["mirror_sweep.txt"]),
                           ["filter_ohm", "c_sw_f"])
    table = read_table(context["dir"] / "mirror_sweep.txt", 8)
    return {
        "filter_ohm": figures["filter_ohm"],
        "capacitance": figures["c_sw_f"],
        "meter_a": table[:, 1],
        "gate_v": table[:, 2],
        "gate_current_a": table[:, 3],
        "drop_v": table[:, 4],
        "outputs_a": [table[:, column] for column in range(5, 9)],
    }


def mirror_ratios(mirror, core_leakage_a):
    """Diode current and each output's ratio to it at the same gate voltage.

    The ammeter on d also carries the mirror's gate current and the core's
    own off-device currents, which return to d through the filter, and the
    outputs see vbp lifted by the filter drop. Both belong to the leakage
    term and are taken off here.
    """
    diode = mirror["meter_a"] + mirror["gate_current_a"] - core_leakage_a
    if np.any(diode <= 0) or np.any(np.diff(diode) <= 0):
        raise BenchError("mirror sweep: diode current not rising")
    law = pudscbias.diode_law(mirror["gate_v"], diode)
    slopes = np.array([pudscbias.gm_over_id(law, gate) for gate in mirror["gate_v"]])
    lift = np.exp(slopes * mirror["drop_v"])
    return diode, law, [output * lift / diode for output in mirror["outputs_a"]]


def loop_run(context, duty, capacitance):
    period = 1.0 / REFERENCE_CLOCK
    values = dict(context["files"], phases=phase_sources(context["vdd"], REFERENCE_CLOCK, duty),
                  iinit=f"{context['vref'] * REFERENCE_CLOCK * capacitance:.6g}",
                  tstop=f"{LOOP_PERIODS * period:.6g}")
    name = f"loop_{duty:g}"
    deck = write_deck(context["dir"], "loop.sp", name + ".sp", values)
    table_path = context["dir"] / "loop_wave.txt"
    run_deck(context["dir"], deck, context["timings"], [table_path.name])
    table = read_table(table_path, 4)
    table_path.rename(context["dir"] / f"{name}_wave.txt")
    return loop_figures(table, period, context["vdd"])


def loop_figures(table, period, vdd, periods=AVERAGED_PERIODS):
    """Average of x and gn, x at each ph2 opening and the diode's source-gate
    voltage over the last whole periods of an evenly sampled record."""
    stop = table[-1, 0]
    start = stop - periods * period
    if start < table[0, 0]:
        raise BenchError("loop record shorter than the averaged periods")
    window = (table[:, 0] >= start - 1e-15) & (table[:, 0] < stop - 1e-15)
    x, d, gn, ph2 = (table[:, column] for column in range(1, 5))

    # ph2 opens just after the period boundary, so the window of the
    # openings is moved back by a hundredth of a period
    samples = []
    high = ph2 > vdd / 2
    for index in np.nonzero(high[:-1] & ~high[1:])[0]:
        if start - 0.01 * period <= table[index, 0] < stop - 0.01 * period:
            fraction = (ph2[index] - vdd / 2) / (ph2[index] - ph2[index + 1])
            samples.append(x[index] + fraction * (x[index + 1] - x[index]))
    if len(samples) != periods:
        raise BenchError(f"loop record: {len(samples)} openings of ph2 in {periods} periods")
    return {
        "sample_v": float(np.mean(samples)),
        "mean_v": float(np.mean(x[window])),
        "gn_v": float(np.mean(gn[window])),
        "d_v": float(np.mean(d[window])),
        "gate_samples_v": vdd - d[window],
    }


def ota_run(context, d_v, gn_v):
    values = dict(context["files"], d_v=f"{d_v:.6g}")
    deck = write_deck(context["dir"], "ota.sp", "ota.sp", values)
    run_deck(context["dir"], deck, context["timings"], ["ota_sweep.txt"])
    table = read_table(context["dir"] / "ota_sweep.txt", 3)
    return ota_figures(table[:, 1], table[:, 2], table[:, 3], gn_v, context["vdd"] / 2)


def crossing(inputs, outputs, level):
    """Input at which a falling transfer passes level, linear between points."""
    below = outputs < level
    edges = np.nonzero(~below[:-1] & below[1:])[0]
    if len(edges) != 1:
        raise BenchError(f"OTA transfer crosses {level:.4f} V {len(edges)} times")
    k = edges[0]
    return inputs[k] + (outputs[k] - level) / (outputs[k] - outputs[k + 1]) * (inputs[k + 1] - inputs[k]), k


def ota_figures(inputs, outputs, input_currents, output_v, null_output_v):
    """Offset at null_output_v, chord gain to output_v and the input current
    there. Close to the null, the local slope stands in for the chord."""
    offset_v, _ = crossing(inputs, outputs, null_output_v)
    at_output_v, k = crossing(inputs, outputs, output_v)
    if abs(output_v - null_output_v) > 5e-3:
        gain = -(output_v - null_output_v) / (at_output_v - offset_v)
    else:
        gain = -(outputs[k + 1] - outputs[k]) / (inputs[k + 1] - inputs[k])
    return {"offset_v": offset_v, "gain": gain, "output_v": output_v, "null_output_v": null_output_v,
            "input_v": at_output_v, "input_current_a": float(np.interp(at_output_v, inputs, input_currents))}


def leakage_run(context, d_v, gn_v):
    values = dict(context["files"], d_v=f"{d_v:.6g}", gn_v=f"{gn_v:.6g}")
    deck = write_deck(context["dir"], "leakage.sp", "leakage.sp", values)
    return read_figures(run_deck(context["dir"], deck, context["timings"]),
                        ["leak_x_a", "leak_d_a", "leak_vbp_a", "core_d_a", "core_f1_a", "core_vbp_a"])


def switch_run(context, d_v):
    period = 1.0 / REFERENCE_CLOCK
    start = (SWITCH_PERIODS - 1.75) * period
    stop = (SWITCH_PERIODS + 0.25) * period

    # The window runs from ph1 to ph1, so every ph2 in it is whole. The idle
    # current is read in the first ph1, before any phase has moved. Once the
    # switches run, x takes 46 pA more during ph1 at slow_cold, a current of
    # the switching itself, so a later ph1 is no measure of the leakage.
    values = dict(context["files"], phases=phase_sources(context["vdd"], REFERENCE_CLOCK, 0.5),
                  d_v=f"{d_v:.6g}", tstart=f"{start:.6g}", tstop=f"{stop:.6g}",
                  tidle_start=f"{0.05 * period:.6g}", tidle_stop=f"{0.45 * period:.6g}")
    deck = write_deck(context["dir"], "switch.sp", "switch.sp", values)
    figures = read_figures(run_deck(context["dir"], deck, context["timings"]),
                           ["switch_charge_c", "switch_idle_a"])
    return switch_charge(figures["switch_charge_c"], figures["switch_idle_a"], stop - start, period)


def switch_charge(integral_c, idle_a, window_s, period):
    """Charge per cycle that the switches take from x, from the integral of
    the x source's current over whole cycles.

    The idle current is the OTA's input current and the off follower, which
    the leakage term already holds, so it is taken off here. The x source
    delivers the charge, so its current is negative.
    """
    cycles = window_s / period
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise BenchError(f"switch window of {cycles:g} periods is not whole")
    return -(integral_c - idle_a * window_s) / round(cycles)


def circuit_run(context, duty):
    """Output currents over the last window of the whole circuit and the
    largest drift of any output from the window before, in percent."""
    values = dict(context["files"], root=ROOT, duty=f"{duty:g}")
    deck = write_deck(context["dir"], "circuit.sp", "circuit.sp", values)
    last = [f"circuit_out{k}_a" for k in range(1, 5)]
    before = [f"circuit_before{k}_a" for k in range(1, 5)]
    figures = read_figures(run_deck(context["dir"], deck, context["timings"]), last + before + ["fast_end_us"])
    if any(figures[name] <= 0 for name in before):
        raise BenchError("circuit: output current not positive")
    drift = max(100 * abs(figures[a] / figures[b] - 1) for a, b in zip(last, before))
    return [figures[name] for name in last], drift


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def environment_value(name, default=None):
    text = os.environ.get("SIGNOFF_" + name.upper())
    if text is None or text == "":
        if default is None:
            raise BenchError(f"SIGNOFF_{name.upper()} not set")
        return default
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_{name.upper()} = {text} is not a number") from None


def block_parameters(context):
    mirror = mirror_run(context)
    loops = [loop_run(context, duty, mirror["capacitance"])
             for duty in pudscbias.REFERENCE_DUTIES]
    centre = loops[1]
    ota = ota_run(context, centre["d_v"], centre["gn_v"])
    leakage = leakage_run(context, centre["d_v"], centre["gn_v"])
    charge = switch_run(context, centre["d_v"])

    core_leakage = leakage["core_d_a"] + leakage["core_f1_a"] + leakage["core_vbp_a"]
    diode, law, ratios = mirror_ratios(mirror, core_leakage)
    ideal = pudscbias.ideal_current(context["vref"], REFERENCE_CLOCK, mirror["capacitance"])
    source_gm = pudscbias.gm_over_id(law, pudscbias.gate_at(law, ideal))
    gate_current = float(np.interp(ideal, diode, mirror["gate_current_a"]))

    # Currents into a node are positive. The OTA's input current and the
    # mirror's gate current are read as currents into their own pins.
    parameters = {
        "vref": context["vref"],
        "capacitance": mirror["capacitance"],
        "sample_v": [loop["sample_v"] for loop in loops],
        "mean_v": [loop["mean_v"] for loop in loops],
        "ripple_shift_v": [loop["mean_v"] - ota["input_v"] for loop in loops],
        "averaging": [pudscbias.averaging_term(loop["gate_samples_v"], law) for loop in loops],
        "offset_v": ota["offset_v"],
        "gain": ota["gain"],
        "output_v": ota["output_v"],
        "null_output_v": ota["null_output_v"],
        "charge_c": charge,
        "mirror_currents_a": diode,
        "mirror_ratios": ratios,
        "into_x_a": leakage["leak_x_a"] - ota["input_current_a"],
        "into_d_a": leakage["leak_d_a"] + leakage["core_d_a"],
        "into_f1_a": leakage["core_f1_a"],
        "into_vbp_a": leakage["leak_vbp_a"] + leakage["core_vbp_a"] - gate_current,
        "filter_ohm": mirror["filter_ohm"],
        "source_gm_per_a": source_gm,
    }
    return parameters, centre, mirror


def noise_figures(context):
    """Noise estimate of model/noise.py, at the bench's clock."""
    try:
        parameters = noise.run_blocks(context["dir"], context["header"], context["netlist"])
        return noise.estimate(parameters, context["fclk"])
    except Exception as error:
        raise BenchError(f"noise estimate: {error}") from error


def print_terms(parameters, centre, prediction):
    print(f"c_pf = {parameters['capacitance'] * 1e12:.5f}")
    print(f"x_sample_mv = {centre['sample_v'] * 1e3:.4f}")
    print(f"x_mean_mv = {centre['mean_v'] * 1e3:.4f}")
    print(f"ota_offset_mv = {parameters['offset_v'] * 1e3:.4f}")
    print(f"ota_gain_db = {20 * math.log10(parameters['gain']):.2f}")
    print(f"charge_pc = {parameters['charge_c'] * 1e12:.6f}")
    print(f"leak_x_pa = {parameters['into_x_a'] * 1e12:.3f}")
    print(f"leak_d_pa = {parameters['into_d_a'] * 1e12:.3f}")
    print(f"leak_filter_pa = {(parameters['into_f1_a'] + parameters['into_vbp_a']) * 1e12:.3f}")
    terms = prediction["terms"]
    for name in ("sampling", "ota", "injection", "averaging", "leakage"):
        print(f"{name}_pct = {100 * terms[name]:.4f}")
    for term in prediction["mirror"]:
        print(f"mirror_pct = {100 * term:.4f}")
    print(f"ideal_ua = {prediction['ideal_a'] * 1e6:.5f}")


def main(argv):
    if argv not in ([], ["--terms"]):
        raise BenchError("usage: model.py [--terms]")
    workdir = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    context = {
        "dir": workdir,
        "header": header,
        "netlist": netlist,
        "files": {"header": header, "netlist": netlist},
        "vdd": environment_value("vdd"),
        "vref": environment_value("vref"),
        "fclk": environment_value("fclk"),
        "duty": environment_value("duty", 0.5),
        "timings": [],
    }

    parameters, centre, _ = block_parameters(context)
    prediction = pudscbias.predict(parameters, context["fclk"], context["duty"])
    print_terms(parameters, centre, prediction)

    # With --terms the block runs alone give the terms, which the term rows
    # and the planted fault read without the whole-circuit transient.
    if not argv:
        circuit, drift = circuit_run(context, context["duty"])
        for model_a, circuit_a in zip(prediction["outputs_a"], circuit):
            print(f"model_ua = {model_a * 1e6:.5f}")
            print(f"circuit_ua = {circuit_a * 1e6:.5f}")
        for model_a, circuit_a in zip(prediction["outputs_a"], circuit):
            print(f"error_pct = {100 * abs(model_a / circuit_a - 1):.4f}")
        print(f"drift_pct = {drift:.4f}")
        for name, value in noise_figures(context).items():
            print(f"{name} = {value:.6g}")

    for deck, seconds in context["timings"]:
        print(f"model.py: {deck} took {seconds:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BenchError, pudscbias.ModelError, OSError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        sys.exit(1)
