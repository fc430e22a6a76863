# ------------------------------------------------------------------------------
# noise.py   output current noise estimate from .noise runs
# ------------------------------------------------------------------------------
"""Output current noise of one output, an estimate from small-signal .noise.

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the clocked loop is run with the switched capacitor as its mean
resistor (noiseless) and the sampled kT/C noise of the capacitor is added here.
"""

import math
import pathlib
import re
import subprocess

import numpy as np


BOLTZMANN = 1.380649e-23

# ------------------------------------------------------------------------------
# Runs and band
# ------------------------------------------------------------------------------

CLOCKS_HZ       = (0.5e6, 1e6, 2e6)
SWEEP_START_HZ  = 0.1
SWEEP_STOP_HZ   = 10e6
POINTS_A_DECADE = 20
BAND_START_HZ   = 0.1
SPOTS_HZ        = {"1khz": 1e3, "100khz": 1e5}

# A filter resistor must make 4kTR within this factor in .noise.
RESISTOR_FACTOR = 1.5

# An operating point counts as settled with x this close to ground and the
# output this close to the current of the mean resistor.
SETTLED_X_V     = 5e-3
SETTLED_RATIO   = 0.02

# Tolerated negative remainder of the mirror path, relative to the output
# density, before the subtraction counts as broken.
PATH_TOLERANCE = 0.02

SIMULATION_SECONDS = 150

MODEL_DIR = pathlib.Path(__file__).resolve().parent
SPICE_DIR = MODEL_DIR.parent / "spice"

FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*(error\b|.*\baborted\b|.*\bno such vector\b)", re.IGNORECASE)


class NoiseError(Exception):
    pass


# ------------------------------------------------------------------------------
# Contributions
# ------------------------------------------------------------------------------

def switched_capacitor_density(temperature, capacitance, fclk):
    """One-sided current density (A^2/Hz) of the switched capacitor at x.

    Each cycle leaves two independent charge errors of variance kT*C, one per
    phase, so the charge per cycle has variance 2kTC. A train of independent
    packets at fclk has the one-sided density 2 * 2kTC * fclk, white from 0
    to fclk/2, into which the wideband kT/C noise of every sample is folded.
    """
    return 4 * BOLTZMANN * temperature * capacitance * fclk


def switched_capacitor_output(temperature, capacitance, fclk, transfer_current):
    """kT/C noise at one output through the loop, diode, filter and mirror."""
    density = switched_capacitor_density(temperature, capacitance, fclk)
    return density * np.asarray(transfer_current) ** 2


def amplifier_output(input_density, transfer_voltage):
    """OTA and follower noise, referred to the OTA input, at one output."""
    return np.asarray(input_density) * np.asarray(transfer_voltage) ** 2


def mirror_path_density(output_density, input_density, transfer_voltage):
    """Noise of the diode, filter and mirror alone at one output (A^2/Hz).

    The loop-side sources reach the output only through x, so what the
    output holds beyond their share comes from the path after d.
    """
    output_density = np.asarray(output_density)
    remainder = output_density - amplifier_output(input_density, transfer_voltage)
    if np.any(remainder < -PATH_TOLERANCE * output_density):
        raise NoiseError("loop-side noise exceeds the output noise")
    return np.clip(remainder, 0.0, None)


def resistor_noise_ratio(density, resistance, temperature):
    """Squared voltage density of a resistor over 4kTR."""
    return density ** 2 / (4 * BOLTZMANN * temperature * resistance)


# ------------------------------------------------------------------------------
# Band and spot values
# ------------------------------------------------------------------------------

def band_rms(frequency, density, start, stop):
    """rms of a one-sided density (unit^2/Hz) from start to stop.

    The sum runs over ln f with density * f, exact for 1/f noise.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if not frequency[0] <= start < stop <= frequency[-1]:
        raise NoiseError(f"band {start:g} to {stop:g} Hz outside the sweep")
    log_f = np.log(frequency)
    inside = (frequency > start) & (frequency < stop)
    points = np.concatenate(([math.log(start)], log_f[inside], [math.log(stop)]))
    integrand = np.interp(points, log_f, density * frequency)
    return math.sqrt(float(np.sum(0.5 * (integrand[1:] + integrand[:-1]) * np.diff(points))))


def spot(frequency, density, at):
    """Density at one frequency, interpolated over log f."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise NoiseError(f"{at:g} Hz outside the sweep")
    return float(np.interp(math.log(at), np.log(frequency), np.asarray(density, dtype=float)))


# ------------------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------------------

def read_figures(text):
    """(name, value) pairs of the "name = number" lines, in order."""
    pairs = []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise NoiseError(f"garbled value in: {line.strip()}") from None
        if not math.isfinite(value):
            raise NoiseError(f"value is not finite in: {line.strip()}")
        pairs.append((match.group(1), value))
    return pairs


def read_table(path):
    """Frequency and first value column of a wrdata file of real vectors."""
    path = pathlib.Path(path)
    if not path.exists():
        raise NoiseError(f"missing ngspice output {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise NoiseError(f"{path}:{number}: not a number row") from None
        if len(rows[-1]) != len(rows[0]) or len(rows[-1]) % 2:
            raise NoiseError(f"{path}:{number}: wrong column count")
    if len(rows) < 2:
        raise NoiseError(f"{path}: no sweep")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path}: value not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise NoiseError(f"{path}: frequency does not increase")
    return table[:, 0], table[:, 1], table


def check_devices(path):
    """Every device's density finite and not negative.

    ngspice writes a negative noise power as nan after its square root.
    """
    path = pathlib.Path(path)
    if not path.exists():
        raise NoiseError(f"missing ngspice output {path}")
    rows = 0
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise NoiseError(f"{path}:{number}: not a number row") from None
        if any(not math.isfinite(value) or value < 0 for value in values):
            raise NoiseError(f"{path}:{number}: a device has negative or undefined noise")
        rows += bool(values)
    if rows < 2:
        raise NoiseError(f"{path}: no sweep")


def check_log(text, deck):
    for line in text.splitlines():
        if ERROR.match(line):
            raise NoiseError(f"{deck}: {line.strip()}")
    if "Using KLU" in text:
        raise NoiseError(f"{deck}: KLU solver selected, .noise is wrong under KLU")


def header_temperature(header):
    match = re.search(r"^\s*\.temp\s+(\S+)", pathlib.Path(header).read_text(),
                      re.IGNORECASE | re.MULTILINE)
    if not match:
        raise NoiseError(f"{header}: no .temp line")
    return float(match.group(1)) + 273.15


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def write_deck(workdir, name, replacements):
    text = (MODEL_DIR / name).read_text()
    for key, value in replacements.items():
        text = text.replace(f"@{key}@", str(value))
    if re.search(r"@[A-Z]+@", text):
        raise NoiseError(f"{name}: placeholder left in the deck")
    path = workdir / name
    path.write_text(text)
    return path


def block_includes(netlist):
    """Include lines for the schematic blocks that the netlist lacks."""
    defined = set(re.findall(r"^\s*\.subckt\s+(\S+)", pathlib.Path(netlist).read_text(),
                             re.IGNORECASE | re.MULTILINE))
    if "core" not in defined:
        raise NoiseError(f"{netlist}: no core subcircuit")
    return "\n".join(f".include {SPICE_DIR / block}.spice"
                     for block in ("startup", "mirror") if block not in defined)


def run_deck(workdir, deck):
    log = workdir / (deck.stem + ".log")
    try:
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=SIMULATION_SECONDS)
    except subprocess.TimeoutExpired:
        raise NoiseError(f"{deck.name}: ngspice ran over {SIMULATION_SECONDS} s") from None
    text = log.read_text()
    if result.returncode != 0:
        raise NoiseError(f"{deck.name}: ngspice exit {result.returncode}, see {log}")
    check_log(text, deck.name)
    return text


def clock_runs(pairs, workdir):
    """Group the loop deck's figures by clock and read its tables."""
    runs = []
    for name, value in pairs:
        if name == "clock_hz":
            runs.append({"fclk_hz": value})
        elif runs and name in ("output_current_a", "resistor_current_a", "x_v"):
            runs[-1][name] = value
    if [run["fclk_hz"] for run in runs] != list(CLOCKS_HZ):
        raise NoiseError("noise_loop: clocks missing from the log")
    frequency = None
    for run in runs:
        check_settled(run)
        tag = clock_tag(run["fclk_hz"])
        tables = {}
        for key in ("transfer_current", "input_noise", "output_noise", "output_referred"):
            grid, values, _ = read_table(workdir / f"{key}_{tag}.txt")
            if frequency is None:
                frequency = grid
            if len(grid) != len(frequency) or not np.allclose(grid, frequency, rtol=1e-6):
                raise NoiseError(f"noise_loop: {key} at {tag} Hz on another frequency grid")
            if np.any(values <= 0):
                raise NoiseError(f"noise_loop: {key} at {tag} Hz not positive")
            tables[key] = values

        # The gain of the output run, onoise over inoise, is the transfer from
        # the OTA input to the output current.
        transfer_voltage = tables["output_noise"] / tables["output_referred"]
        input_density = tables["input_noise"] ** 2
        run["transfer_current"] = tables["transfer_current"].tolist()
        run["transfer_voltage_a_v"] = transfer_voltage.tolist()
        run["input_density_v2_hz"] = input_density.tolist()
        run["path_density_a2_hz"] = mirror_path_density(
            tables["output_noise"] ** 2, input_density, transfer_voltage).tolist()
    return frequency.tolist(), runs


def check_settled(run):
    where = f"noise_loop at {run['fclk_hz']:g} Hz"
    for name in ("output_current_a", "resistor_current_a", "x_v"):
        if name not in run:
            raise NoiseError(f"{where}: no {name}")
    if run["resistor_current_a"] <= 0:
        raise NoiseError(f"{where}: no current in the mean resistor")
    if (abs(run["x_v"]) > SETTLED_X_V
            or abs(run["output_current_a"] / run["resistor_current_a"] - 1) > SETTLED_RATIO):
        raise NoiseError(f"{where}: operating point not settled")


def clock_tag(fclk):
    # as ngspice spells the foreach value in the file names
    return f"{fclk:.0e}".replace("e+0", "e").replace(".0", "")


def run_blocks(workdir, header, netlist):
    """Run the noise decks in workdir and return the model's parameters."""
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    temperature = header_temperature(header)

    # filter resistor alone and the drawn capacitor
    deck = write_deck(workdir, "noise_passives.sp", {"HEADER": header})
    figures = dict(read_figures(run_deck(workdir, deck)))
    for name in ("resistance_ohm", "capacitance_f", "resistor_density_v_rthz"):
        if name not in figures or figures[name] <= 0:
            raise NoiseError(f"noise_passives: no {name}")
    ratio = resistor_noise_ratio(figures["resistor_density_v_rthz"], figures["resistance_ohm"],
                                 temperature)
    if not 1 / RESISTOR_FACTOR < ratio < RESISTOR_FACTOR:
        raise NoiseError(f"rppd makes {ratio:.3g} times 4kTR in .noise, its noise is not modelled")
    capacitance = figures["capacitance_f"]

    # closed loop at each clock
    deck = write_deck(workdir, "noise_loop.sp", {
        "HEADER": header, "NETLIST": netlist, "BLOCKS": block_includes(netlist),
        "CAPACITANCE": f"{capacitance:.6e}",
        "CLOCKS": " ".join(clock_tag(fclk) for fclk in CLOCKS_HZ),
        "POINTS": POINTS_A_DECADE, "START": SWEEP_START_HZ, "STOP": SWEEP_STOP_HZ})
    frequency, runs = clock_runs(read_figures(run_deck(workdir, deck)), workdir)
    check_devices(workdir / "devices.txt")

    return {
        "temperature_k":        temperature,
        "capacitance_f":        capacitance,
        "resistor_noise_ratio": ratio,
        "frequency_hz":         frequency,
        "runs":                 runs,
    }


# ------------------------------------------------------------------------------
# Estimate
# ------------------------------------------------------------------------------

def estimate(parameters, fclk):
    """Figures of one output from 0.1 Hz to fclk/2, an estimate from .noise."""
    matching = [run for run in parameters["runs"] if abs(run["fclk_hz"] - fclk) <= 0.01 * fclk]
    if not matching:
        raise NoiseError(f"no block run at {fclk:g} Hz, only at {CLOCKS_HZ}")
    run = matching[0]
    frequency = np.asarray(parameters["frequency_hz"])

    switched = switched_capacitor_output(parameters["temperature_k"], parameters["capacitance_f"],
                                         fclk, run["transfer_current"])
    amplifier = amplifier_output(run["input_density_v2_hz"], run["transfer_voltage_a_v"])
    path = np.asarray(run["path_density_a2_hz"])
    total = switched + amplifier + path

    def rms(density):
        return band_rms(frequency, density, BAND_START_HZ, fclk / 2)

    figures = {
        "iout_noise_na_rms":  1e9 * rms(total),
        "iout_noise_pct_rms": 100 * rms(total) / run["output_current_a"],
        "sc_noise_na_rms":    1e9 * rms(switched),
        "ota_noise_na_rms":   1e9 * rms(amplifier),
        "path_noise_na_rms":  1e9 * rms(path),
    }
    for name, at in SPOTS_HZ.items():
        figures[f"iout_density_{name}_pa_rthz"] = 1e12 * math.sqrt(spot(frequency, total, at))
    return figures
