# ----------------------------------------------------------------------------
# model.py    Verilog-A channel model fitted to the transistors
# ----------------------------------------------------------------------------
"""Command bench that fits model/curdrop.va at one corner and checks it.

    python -m curdrop.model

The block benches (benches/model_*.sp) run on $SIGNOFF_HEADER and
$SIGNOFF_NETLIST in $SIGNOFF_DIR. The fitted model and the transistors
then run the same channel deck and the THD deck of benches/thd.sp, and
the figures are printed side by side with the fitted parameters.

Runs that need no result of another go side by side, at most four ngspice
processes of one thread each: the transistor channel and THD decks beside
the fit, the reference beside stage 1, and three of stage 2's tones at once.
"""

import math
import os
import re
import shlex
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, fields

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import least_squares, nnls

from curdrop import noise, rawfile, thd
from curdrop.netlist import TOP, flat_probes, is_flat

OSDI = "build/model/curdrop.osdi"
MODULE = "curdrop"
CARD = "curdrop_fit"
THD_DECK = "benches/thd.sp"
CONFIG = "signoff/curdrop.toml"
PINS = "vdd vss inp ref out trim0 trim1 trim2 trim3 trim4 trim5 pd"

BITS = 6
STAGE2_LOAD = (1 / 10e6, 12e-12)
STAGE2_SHIFTS = (-0.15, -0.075, 0.0, 0.075, 0.15)
FIT_HARMONICS = (2, 3, 4)
CONDUCTANCE_ORDERS = (2, 3, 4, 5)
CHARGE_ORDERS = (2, 3)
STAGE1_CONDUCTANCE_ORDERS = (2, 3)
TOP_FREQUENCY = 3e6
REFERENCE_TOP_FREQUENCY = 10e3
DEAD_BIAS_UA = 1.0
DEAD_REF_MV = 100.0
DEAD_SUPPLY_SHARE = 0.5
TERMINAL_TOLERANCE = 0.01
HARMONIC_FLOOR = 1e-9
RAIL_SLOPE_SHARE = 0.5
RAIL_FLOOR = 1e-12
RAIL_POINTS = 3
# stage 2's tones side by side, beside the transistor decks
TONE_WORKERS = 3


class ModelError(Exception):
    """A block bench failed, or its result is missing or unreadable."""


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|error:|simulation\(s\) aborted|interrupted due to error|"
                   r"timestep too small|no such vector|no such command|unable to open|^undefined parameter|"
                   r"too (few|many) parameters", re.I | re.M)
PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.M)


def printed(text, names, where):
    """The named figures that a run printed as "name = number"."""
    found = {}
    for name, value in PRINTED.findall(text):
        found[name.lower()] = value
    values = {}
    for name in names:
        if name.lower() not in found:
            raise ModelError(f"{where}: no figure {name} in its output")
        try:
            number = float(found[name.lower()])
        except ValueError:
            raise ModelError(f"{where}: {name} = {found[name.lower()]} is not a number") from None
        if not math.isfinite(number):
            raise ModelError(f"{where}: {name} is {number}")
        values[name] = number
    return values


def errors(text):
    """Lines of an ngspice log that void its results."""
    return [line.strip() for line in text.splitlines() if ERROR.search(line)]


def deck_body(path):
    """Title and body of a deck, without its .include and .end lines."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines:
        raise ModelError(f"{path} is empty")
    body = [line for line in lines[1:] if not line.lower().startswith(".include") and line.strip().lower() != ".end"]
    return lines[0], body


def control_lines(body):
    """Indices of the .control and .endc lines of a deck body."""
    lowered = [line.strip().lower() for line in body]
    if ".control" not in lowered or ".endc" not in lowered:
        raise ModelError("deck has no .control section")
    return lowered.index(".control"), lowered.index(".endc")


class Runner:
    """Decks composed from the run's header and cells, run by ngspice in batch."""

    def __init__(self, folder, header, netlist, log):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.log = log
        self.seconds = {}
        self.lock = threading.Lock()

    def run(self, name, title, body, parameters=None, model=None, channel=False):
        """Run a deck body in the folder, on the transistors or on a model card."""
        lines = [title, *self.header]
        if model is None:
            lines += self.netlist
            if channel and is_flat(self.netlist):
                body = flat_probes("\n".join(body)).splitlines()
            elif channel:
                with open(TOP) as handle:
                    lines += handle.read().splitlines()
        else:
            lines += model
            start, _ = control_lines(body)
            body = [*body[:start + 1], f"pre_osdi {os.path.abspath(OSDI)}", *body[start + 1:]]
        lines += [f".param {key}={value:.10g}" for key, value in (parameters or {}).items()]
        lines += [*body, ".end"]
        deck = os.path.join(self.folder, f"{name}.sp")
        with open(deck, "w") as handle:
            handle.write("\n".join(lines) + "\n")

        began = time.monotonic()
        done = subprocess.run(["ngspice", "-b", deck], cwd=self.folder, capture_output=True, text=True)
        seconds = time.monotonic() - began
        with open(os.path.join(self.folder, f"{name}.log"), "w") as handle:
            handle.write(done.stdout)
            handle.write(done.stderr)
        with self.lock:
            self.seconds[name] = seconds
            self.log.write(f"{name}: {seconds:.1f} s\n")
            self.log.flush()
        found = errors(done.stdout + "\n" + done.stderr)
        if done.returncode != 0 or found:
            detail = "; ".join(found[:3]) or f"exit code {done.returncode}"
            raise ModelError(f"{name} failed: {detail} (see {name}.log)")
        return done.stdout

    def raw(self, name):
        try:
            return rawfile.read(os.path.join(self.folder, name))
        except rawfile.RawFileError as error:
            raise ModelError(str(error)) from None


def model_deck(card):
    """Model card and the top cell around the compiled model."""
    return [*card, f".subckt curdrop {PINS}", f"ndut {PINS} {CARD}", ".ends curdrop"]


def model_card(parameters):
    lines = [f".model {CARD} {MODULE}"]
    lines += [f"+ {name}={value:.10g}" for name, value in parameters.items()]
    return lines


# ----------------------------------------------------------------------------
# Stage small-signal model
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Stage:
    """One non-inverting stage: OTA with a mirror pole and its feedback network."""

    gm: float
    go: float
    co: float
    mirror_pole: float
    rf: float
    rg: float
    cf: float
    cin: float


@dataclass(frozen=True)
class Response:
    gain: np.ndarray
    loop: np.ndarray
    impedance: np.ndarray


def response(stage, frequency, load=(0.0, 0.0)):
    """Closed-loop gain, loop gain and closed-loop output impedance.

    load is the conductance and capacitance on the output, to AC ground.
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    feedback = 1 / stage.rf + s * stage.cf
    ground = 1 / stage.rg + s * stage.cin
    divider = feedback / (feedback + ground)
    forward = stage.gm / (1 + s / (2 * np.pi * stage.mirror_pole))
    output = stage.go + s * stage.co + load[0] + s * load[1] + feedback * ground / (feedback + ground)
    closed = output + forward * divider
    return Response(forward / closed, forward * divider / output, 1 / closed)


def _log_ratio(model, data):
    ratio = np.log(model / data)
    return np.concatenate([ratio.real, ratio.imag])


def stage_at_dc(gain, loop, impedance, rg, load=(0.0, 0.0)):
    """gm, go and rf that give exactly the gain, loop gain and output impedance at DC."""
    gain, loop, impedance = abs(gain), abs(loop), abs(impedance)
    rf = rg * (gain * (1 + 1 / loop) - 1)
    output = 1 / (impedance * (1 + loop))
    gm = loop * output * (rf + rg) / rg
    go = output - load[0] - 1 / (rf + rg)
    if not (rf > 0 and gm > 0 and go > 0):
        raise ModelError(f"stage at DC has no positive gm, go and rf: gain {gain:.6g}, loop gain {loop:.6g}, impedance {impedance:.6g} ohm")
    return gm, go, rf


def fit_stage(frequency, gain, loop, impedance, rg, load=(0.0, 0.0), top=TOP_FREQUENCY):
    """Stage that matches the data at DC exactly and best fits it below top.

    gm, go and rf come from the lowest frequency. The output and feedback
    capacitances and the mirror pole are fitted over the rest.
    """
    frequency = np.asarray(frequency, dtype=float)
    keep = frequency <= top
    frequency, gain, loop, impedance = frequency[keep], gain[keep], loop[keep], impedance[keep]
    gm, go, rf = stage_at_dc(gain[0], loop[0], impedance[0], rg, load)
    below = np.nonzero(np.abs(loop) < abs(loop[0]) / math.sqrt(2))[0]
    pole = frequency[below[0]] if below.size else frequency[-1]
    crossing = np.nonzero(np.abs(loop) < 1)[0]
    crossover = frequency[crossing[0]] if crossing.size else frequency[-1]
    co = gm * rg / (rf + rg) / abs(loop[0]) / (2 * np.pi * pole)

    def stage_at(x):
        co, mirror_pole, cf, cin = np.exp(x)
        return Stage(gm, go, co, mirror_pole, rf, rg, cf, cin)

    def residual(x):
        model = response(stage_at(x), frequency, load)
        return np.concatenate([_log_ratio(model.gain, gain), _log_ratio(model.loop, loop),
                               _log_ratio(model.impedance, impedance)])

    x0 = np.log([co, 5 * crossover, co / 100, co / 10])
    result = least_squares(residual, x0, method="lm", max_nfev=4000, xtol=1e-12, ftol=1e-12)
    if not result.success:
        raise ModelError(f"stage fit did not converge: {result.message}")
    return stage_at(result.x), float(np.sqrt(np.mean(result.fun**2)))


# ----------------------------------------------------------------------------
# Distortion
# ----------------------------------------------------------------------------

def harmonic_phasors(time_points, signal, frequency, periods, count, points_per_period=256):
    """DC, fundamental amplitude and harmonics 0..count relative to the fundamental.

    Harmonic k is turned back by k times the fundamental's phase, so a
    memoryless nonlinearity gives real values whatever the tone's phase.
    """
    time_points = np.asarray(time_points, dtype=float)
    signal = np.asarray(signal, dtype=float)
    span = periods / frequency
    start = time_points[-1] - span
    if start < time_points[0]:
        raise ModelError(f"record holds fewer than {periods} periods of {frequency} Hz")
    grid = start + np.arange(periods * points_per_period) * (span / (periods * points_per_period))
    first = max(np.searchsorted(time_points, start) - 4, 0)
    samples = CubicSpline(time_points[first:], signal[first:])(grid)
    spectrum = np.fft.rfft(samples) / len(samples)
    phasors = 2 * spectrum[np.arange(count + 1) * periods]
    amplitude = abs(phasors[1])
    if not amplitude > 0:
        raise ModelError("no tone in the record")
    turn = np.exp(-1j * np.arange(count + 1) * np.angle(phasors[1]))
    return float(spectrum[0].real), float(amplitude), phasors * turn / amplitude


def _phasor_basis(dc, amplitude, order, harmonic, points=256):
    theta = 2 * np.pi * np.arange(points) / points
    swing = dc + amplitude * np.cos(theta)
    return 2 * np.mean(swing**order * np.exp(-1j * harmonic * theta))


def swing_columns(stage, load, frequency, dc, amplitude, harmonic, conductance_orders, charge_orders):
    """Harmonic phasor (relative to the fundamental) per unit of each coefficient."""
    admittance = 1 / response(stage, [harmonic * frequency], load).impedance[0]
    omega = 2 * np.pi * frequency * harmonic
    columns = [-_phasor_basis(dc, amplitude, order, harmonic) for order in conductance_orders]
    columns += [-1j * omega * _phasor_basis(dc, amplitude, order, harmonic) for order in charge_orders]
    return np.array(columns) / admittance / amplitude


def predict_harmonics(stage, load, frequency, dc, amplitude, conductance, charge,
                      conductance_orders=CONDUCTANCE_ORDERS, charge_orders=CHARGE_ORDERS, harmonics=FIT_HARMONICS):
    """Harmonic phasors of the stage output for the given swing coefficients."""
    coefficients = np.concatenate([conductance, charge])
    return np.array([swing_columns(stage, load, frequency, dc, amplitude, harmonic, conductance_orders, charge_orders) @ coefficients
                     for harmonic in harmonics])


def fit_swing(stage, load, frequency, records, conductance_orders=CONDUCTANCE_ORDERS, charge_orders=CHARGE_ORDERS,
              harmonics=FIT_HARMONICS):
    """Output conductance and charge coefficients from measured harmonics.

    records holds (dc, amplitude, phasors) of the stage output, phasors
    indexed by harmonic. Each harmonic is weighted by its own size, down to
    HARMONIC_FLOOR (-180 dB), so the small ones count as much as the large.
    """
    rows, targets = [], []
    for dc, amplitude, phasors in records:
        for harmonic in harmonics:
            columns = swing_columns(stage, load, frequency, dc, amplitude, harmonic, conductance_orders, charge_orders)
            weight = 1 / max(abs(phasors[harmonic]), HARMONIC_FLOOR)
            rows += [columns.real * weight, columns.imag * weight]
            targets += [phasors[harmonic].real * weight, phasors[harmonic].imag * weight]
    rows, targets = np.array(rows), np.array(targets)
    if rows.shape[0] < rows.shape[1]:
        raise ModelError(f"{rows.shape[0]} harmonic values for {rows.shape[1]} swing coefficients")
    solution, *_ = np.linalg.lstsq(rows, targets, rcond=None)
    count = len(conductance_orders)
    return solution[:count], solution[count:]


# ----------------------------------------------------------------------------
# Noise, reference, swing limits
# ----------------------------------------------------------------------------

def fit_noise(frequency, density):
    """White density, flicker density at 1 Hz (V2/Hz) and flicker exponent of a spectrum.

    The relative error is fitted, in log form, from a 1/f start.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if np.any(~np.isfinite(density)) or np.any(density <= 0):
        raise ModelError("noise density is not positive and finite")
    rows = np.column_stack([1 / density, 1 / (frequency * density)])
    (white, flicker), _ = nnls(rows, np.ones_like(density))
    floor = 1e-6 * float(np.min(density))

    def residual(x):
        return np.log((np.exp(x[0]) + np.exp(x[1]) / frequency ** x[2]) / density)

    low, high = math.log(floor), math.log(float(np.max(density * frequency)) * 1e3)
    start = [math.log(max(white, 10 * floor)), math.log(max(flicker, 10 * floor)), 1.0]
    result = least_squares(residual, start, bounds=([low, low, 0.5], [high, high, 2.5]), xtol=1e-12, ftol=1e-12)
    if not result.success:
        raise ModelError(f"noise fit did not converge: {result.message}")
    return float(np.exp(result.x[0])), float(np.exp(result.x[1])), float(result.x[2])


def noise_densities(raw, patterns):
    """Input-referred density in V2/Hz of each group of devices in a noise1 plot."""
    gain = np.abs(raw["onoise_spectrum"]) / np.abs(raw["inoise_spectrum"])
    devices = {}
    for name in raw.names:
        lowered = name.lower()
        if lowered.startswith("onoise_") and noise.DEVICE.match(lowered[len("onoise_"):]):
            devices[lowered[len("onoise_"):]] = np.abs(raw[name]) ** 2
    groups = {}
    for group, pattern in patterns.items():
        expression = re.compile(pattern)
        members = [density for device, density in devices.items() if expression.search(device)]
        if not members:
            raise ModelError(f"no device of {group} in the noise plot")
        groups[group] = sum(members) / gain**2
    return np.abs(raw["frequency"]), groups


def fit_reference(frequency, impedance, top=REFERENCE_TOP_FREQUENCY):
    """Output resistance and series inductance of the reference buffer below top."""
    keep = np.asarray(frequency) <= top
    omega = 2 * np.pi * np.asarray(frequency)[keep]
    values = np.asarray(impedance)[keep]
    resistance = float(np.mean(values.real))
    inductance = float(np.sum(values.imag * omega) / np.sum(omega**2))
    return resistance, max(inductance, 0.0)


def slope_and_value(sweep, swing):
    """Slope and value at zero of a sweep with zero among its points."""
    sweep = np.asarray(sweep).real
    swing = np.asarray(swing).real
    middle = int(np.argmin(np.abs(sweep)))
    if abs(sweep[middle]) > 1e-12 or middle in (0, len(sweep) - 1):
        raise ModelError("DC sweep does not hold zero between two points")
    slope = (swing[middle + 1] - swing[middle - 1]) / (sweep[middle + 1] - sweep[middle - 1])
    return float(slope), float(swing[middle])


def bend(swing, low, high, coefficients):
    """The model's swing polynomial, continued along its tangent outside low to high."""
    swing = np.asarray(swing, dtype=float)
    nearest = np.clip(swing, low, high)
    value = sum(a * nearest**order for order, a in coefficients.items())
    slope = sum(order * a * nearest**(order - 1) for order, a in coefficients.items())
    return value + slope * (swing - nearest)


def rail(beyond, current, width):
    """Excess output current past a polynomial edge: I (e^x - 1 - x), x = beyond / width."""
    x = np.minimum(np.maximum(np.asarray(beyond, dtype=float), 0.0) / width, 700.0)
    return current * (np.exp(x) - 1 - x)


def fit_rail(beyond, excess):
    """Current and width of the rail term from excess currents past one edge.

    beyond is the distance past the edge (positive) and excess the current
    that the polynomial misses there, of the rail term's sign. The fit is of
    the log, so every point counts by its relative error.
    """
    beyond = np.asarray(beyond, dtype=float)
    excess = np.asarray(excess, dtype=float)
    used = (beyond > 0) & (excess > RAIL_FLOOR)
    if used.sum() < RAIL_POINTS:
        raise ModelError(f"{used.sum()} points past the swing edge for the rail fit, {RAIL_POINTS} needed")
    beyond, excess = beyond[used], excess[used]

    def residual(vector):
        current, width = np.exp(vector)
        return np.log(np.maximum(rail(beyond, current, width), 1e-300)) - np.log(excess)

    start = np.log([excess[-1] / (np.exp(2.0) - 3.0), beyond[-1] / 2])
    solution = least_squares(residual, start, method="lm")
    current, width = np.exp(solution.x)
    if not (np.isfinite(current) and np.isfinite(width)):
        raise ModelError("rail fit did not converge")
    return float(current), float(width)


def rail_excess(sweep, swing, stage, load, supply, offset, low, high, coefficients):
    """Output current that the swing polynomial misses, from a closed-loop DC sweep.

    Only the points where the loop still holds the output count: the
    sweep's slope must stay above RAIL_SLOPE_SHARE of its slope at zero.
    """
    sweep = np.asarray(sweep, dtype=float)
    swing = np.asarray(swing, dtype=float)
    beta = stage.rg / (stage.rf + stage.rg)
    current = stage.gm * (sweep - beta * swing + offset) - (stage.go + 1 / (stage.rf + stage.rg)) * swing \
        - load[0] * (swing + supply / 2)
    excess = current - bend(swing, low, high, coefficients)
    slope = np.gradient(swing, sweep)
    middle = int(np.argmin(np.abs(sweep)))
    held = slope >= RAIL_SLOPE_SHARE * slope[middle]
    above = np.arange(middle, len(sweep))
    above = above[np.cumprod(held[above]).astype(bool)]
    below = np.arange(middle, -1, -1)
    below = below[np.cumprod(held[below]).astype(bool)]
    return (swing[above] - high, excess[above]), (low - swing[below], -excess[below])


def thd_error_db(model_db, transistor_db):
    """Distance between the model's and the transistors' THD, in dB."""
    if not (math.isfinite(model_db) and math.isfinite(transistor_db)):
        raise ModelError(f"THD is not finite: model {model_db}, transistors {transistor_db}")
    return abs(model_db - transistor_db)


# ----------------------------------------------------------------------------
# THD tone from the THD bench
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Tone:
    frequency: float
    periods: int
    amplitude: float


def thd_tone(config=CONFIG):
    """Tone and analysis window of the THD bench, from its post command."""
    with open(config, "rb") as handle:
        settings = tomllib.load(handle)
    for bench in settings.get("bench", []):
        if bench.get("name") == "thd":
            words = shlex.split(bench.get("post", ""))
            options = {}
            for index, word in enumerate(words[:-1]):
                if word.startswith("--"):
                    options[word] = words[index + 1]
            try:
                return Tone(float(options["--frequency"]), int(options["--periods"]), float(options["--terminal-amplitude"]))
            except (KeyError, ValueError) as error:
                raise ModelError(f"THD bench post command lacks {error}") from None
    raise ModelError(f"no THD bench in {config}")


def model_thd_body(body):
    """THD deck body with its own analysis and record, without the transistor probes."""
    start, end = control_lines(body)
    kept = [line for line in body[start + 1:end] if line.split()[:1] and line.split()[0].lower() in ("tran", "linearize", "write")]
    if not kept or kept[0].split()[0].lower() != "tran":
        raise ModelError("THD deck has no tran line")
    kept = [line.replace("thd.raw", "thd_model.raw") for line in kept]
    return [*body[:start + 1], *kept, *body[end:]]


def measure_thd(raw, tone):
    signal = raw["out"] - raw["ref"]
    result = thd.thd(raw["time"], signal, tone.frequency, tone.periods)
    terminal = thd.amplitude(raw["time"], raw["tp"] - raw["ref"], tone.frequency, tone.periods)
    if abs(terminal / tone.amplitude - 1) > TERMINAL_TOLERANCE:
        raise ModelError(f"terminal amplitude {terminal:.4e} V, expected {tone.amplitude:.4e} V")
    return result


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

STAGE1_NAMES = ["idd_bias_ua", "idd_stage1_ua", "idd_trim_ua", "idd_stage2_ua", "ibias_ua", "out1_code0",
                *[f"out1_bit{bit}" for bit in range(BITS)]]
STAGE2_NAMES = ["idd_bias_ua", "idd_stage2_ua", "out_mv"]
REFERENCE_NAMES = ["idd_bias_ua", "idd_reference_ua", "ref_offset_mv"]
CHANNEL_NAMES = ["idd_ua", "ref_offset_mv", "out_mv", "offset_uv", "dc_gain_db", "gain_db", "noise_uv"]


def stage_data(runner, prefix, rg_name):
    """Frequency, gain, loop gain, output impedance and Rg of a stage bench."""
    ac = runner.raw(f"{prefix}_ac.raw")
    loop = runner.raw(f"{prefix}_loop.raw")
    impedance = runner.raw(f"{prefix}_impedance.raw")
    frequency = np.abs(ac["frequency"])
    for other in (loop, impedance):
        if len(other["frequency"]) != len(frequency) or not np.allclose(np.abs(other["frequency"]), frequency):
            raise ModelError(f"{prefix} AC runs differ in frequency")
    rg = abs(ac["inn"][0] / ac[f"i({rg_name})"][0])
    return frequency, ac["gain"], loop["loop"], impedance["impedance"], float(rg)


def swing_limits(runner, prefix, supply):
    """Headroom to each rail at the swing's limits, from the wide DC sweep."""
    sweep = runner.raw(f"{prefix}_swing.raw")
    swing = np.asarray(sweep["swing"]).real
    return supply / 2 - float(swing.max()), supply / 2 + float(swing.min())


def stage1_block(runner, supply, tone):
    """Stage 1 and the trim DAC: small signal, trim weights, noise, then the tone."""
    title, body = deck_body("benches/model_stage1.sp")
    figures = printed(runner.run("stage1", title, body), STAGE1_NAMES, "stage1")
    if figures["ibias_ua"] < DEAD_BIAS_UA:
        raise ModelError(f"stage1: bias is dead at {figures['ibias_ua']:.3g} uA")
    frequency, gain, loop, impedance, rg = stage_data(runner, "stage1", "rg1_current")
    stage, fit_rms = fit_stage(frequency, gain, loop, impedance, rg)
    dc = runner.raw("stage1_dc.raw")
    gain_dc, _ = slope_and_value(dc[dc.names[0]], dc["swing"])
    frequencies, densities = noise_densities(runner.raw("stage1_noise.raw"), {"stage1": r"\.xstage1\.", "trim": r"\.xtrim\."})

    # the stage's own harmonics at the channel's swing
    title, body = deck_body("benches/model_stage1_tone.sp")
    runner.run("stage1_tone", title, body)
    record = runner.raw("stage1_tone.raw")
    level, amplitude, phasors = harmonic_phasors(record["time"], record["f1"] - record["ref1"], tone.frequency,
                                                 tone.periods, max(FIT_HARMONICS))
    conductance, charge = fit_swing(stage, (0.0, 0.0), tone.frequency, [(level, amplitude, phasors)],
                                    STAGE1_CONDUCTANCE_ORDERS, CHARGE_ORDERS, (2, 3))

    parameters = stage_parameters(1, stage, figures["out1_code0"] / gain_dc, swing_limits(runner, "stage1", supply),
                                  [(level, amplitude)], dict(zip(STAGE1_CONDUCTANCE_ORDERS, conductance)),
                                  charge, fit_noise(frequencies, densities["stage1"]))
    for bit in range(BITS):
        parameters[f"trim_weight{bit}"] = (figures[f"out1_bit{bit}"] - figures["out1_code0"]) / gain_dc
    parameters["trim_white"], parameters["trim_flicker"], parameters["trim_exponent"] = fit_noise(frequencies, densities["trim"])
    notes = {"stage1_fit_rms": fit_rms, "stage1_hd2_db": 20 * math.log10(abs(phasors[2])),
             "stage1_hd3_db": 20 * math.log10(abs(phasors[3])), "out1_dc_mv": level * 1e3}
    currents = figures["idd_stage1_ua"] + figures["idd_trim_ua"]
    return parameters, notes, currents, stage, (level, amplitude)


def stage2_block(runner, supply, tone, drive):
    """Stage 2 driven as stage 1 drives it: small signal, noise, then tones around its level."""
    level, amplitude, source_ohms = drive
    title, body = deck_body("benches/model_stage2.sp")
    figures = printed(runner.run("stage2", title, body, {"drive_dc": level, "source_ohms": source_ohms}), STAGE2_NAMES, "stage2")
    frequency, gain, loop, impedance, rg = stage_data(runner, "stage2", "rg2_current")
    stage, fit_rms = fit_stage(frequency, gain, loop, impedance, rg, STAGE2_LOAD)
    dc = runner.raw("stage2_dc.raw")
    gain_dc, out_at_zero = slope_and_value(dc[dc.names[0]], dc["swing"])
    frequencies, densities = noise_densities(runner.raw("stage2_noise.raw"), {"stage2": r"\.xstage2\."})

    title, body = deck_body("benches/model_stage2_tone.sp")

    def tone_run(index):
        drive = {"drive_dc": level + STAGE2_SHIFTS[index] / gain_dc, "drive_amplitude": amplitude,
                 "source_ohms": source_ohms}
        runner.run(f"stage2_tone{index}", title, [line.replace("stage2_tone.raw", f"stage2_tone{index}.raw") for line in body], drive)
        record = runner.raw(f"stage2_tone{index}.raw")
        return harmonic_phasors(record["time"], record["out"] - record["ref2"], tone.frequency, tone.periods,
                                max(FIT_HARMONICS))

    # each tone writes its own deck and raw file, so they run side by side
    with ThreadPoolExecutor(TONE_WORKERS) as pool:
        records = list(pool.map(tone_run, range(len(STAGE2_SHIFTS))))
    conductance, charge = fit_swing(stage, STAGE2_LOAD, tone.frequency, records)

    # The load's DC current from mid-supply shifts out in the bench and
    # again in the model, so it is taken out of the stage's own offset.
    offset = out_at_zero / gain_dc + STAGE2_LOAD[0] * (supply / 2) / stage.gm
    parameters = stage_parameters(2, stage, offset, swing_limits(runner, "stage2", supply),
                                  [record[:2] for record in records], dict(zip(CONDUCTANCE_ORDERS, conductance)),
                                  charge, fit_noise(frequencies, densities["stage2"]))
    # past the fitted swing, the rails: from the wide DC sweep
    sweep = runner.raw("stage2_swing.raw")
    edges = (parameters["swing2_low"], parameters["swing2_high"])
    high_side, low_side = rail_excess(np.asarray(sweep[sweep.names[0]]).real, np.asarray(sweep["swing"]).real,
                                      stage, STAGE2_LOAD, supply, offset, *edges,
                                      dict(zip(CONDUCTANCE_ORDERS, conductance)))
    parameters["rail2_high_current"], parameters["rail2_high_width"] = fit_rail(*high_side)
    parameters["rail2_low_current"], parameters["rail2_low_width"] = fit_rail(*low_side)

    middle = records[STAGE2_SHIFTS.index(0.0)][2]
    notes = {"stage2_fit_rms": fit_rms, "stage2_hd2_db": 20 * math.log10(abs(middle[2])),
             "stage2_hd3_db": 20 * math.log10(abs(middle[3]))}
    return parameters, notes, figures["idd_bias_ua"] + figures["idd_stage2_ua"]


def reference_block(runner):
    """Reference buffer under both gain-resistor returns."""
    title, body = deck_body("benches/model_reference.sp")
    figures = printed(runner.run("reference", title, body), REFERENCE_NAMES, "reference")
    reference = runner.raw("reference_ac.raw")
    resistance, inductance = fit_reference(np.abs(reference["frequency"]), reference["impedance"])
    parameters = {"ref_offset": figures["ref_offset_mv"] * 1e-3, "ref_resistance": resistance, "ref_inductance": inductance}
    return parameters, figures["idd_reference_ua"]


def stage_parameters(number, stage, offset, headroom, levels, conductance, charge, spectrum):
    """Model parameters of one stage, named gm1, swing2_g3 and so on."""
    parameters = {f"{field.name}{number}": getattr(stage, field.name) for field in fields(Stage)}
    parameters[f"offset{number}"] = offset
    parameters[f"headroom{number}_high"], parameters[f"headroom{number}_low"] = headroom
    parameters[f"swing{number}_low"] = min(level - amplitude for level, amplitude in levels)
    parameters[f"swing{number}_high"] = max(level + amplitude for level, amplitude in levels)
    for order, value in conductance.items():
        parameters[f"swing{number}_g{order}"] = value
    for order, value in zip(CHARGE_ORDERS, charge):
        parameters[f"swing{number}_c{order}"] = value
    parameters[f"noise{number}_white"], parameters[f"noise{number}_flicker"], parameters[f"noise{number}_exponent"] = spectrum
    return parameters


def fit_blocks(runner, supply, tone):
    """Every block bench, and the model parameters fitted to them.

    Stage 2 is driven at stage 1's level and source impedance, so it follows
    stage 1; the reference runs beside stage 1.
    """
    with ThreadPoolExecutor(1) as pool:
        reference_run = pool.submit(reference_block, runner)
        stage1, notes, currents1, stage, (level, amplitude) = stage1_block(runner, supply, tone)
        reference, current_reference = reference_run.result()
    source_ohms = float(response(stage, [tone.frequency]).impedance[0].real)
    stage2, notes2, currents2 = stage2_block(runner, supply, tone, (level, amplitude, source_ohms))
    parameters = {"supply_current": 1e-6 * (currents1 + currents2 + current_reference), **reference, **stage1, **stage2}
    return parameters, {**notes, **notes2, "source_ohms": source_ohms}


def channel_figures(runner, card=None):
    """Gain, noise, offset and supply current of the channel, model or transistors."""
    title, body = deck_body("benches/model_channel.sp")
    name = "channel_model" if card else "channel_transistors"
    model = model_deck(card) if card else None
    return printed(runner.run(name, title, body, model=model, channel=card is None), CHANNEL_NAMES, name)


def channel_thd(runner, tone, card=None):
    title, body = deck_body(THD_DECK)
    if card:
        runner.run("thd_model", title, model_thd_body(body), model=model_deck(card))
        return measure_thd(runner.raw("thd_model.raw"), tone)
    runner.run("thd_transistors", title, body, channel=True)
    return measure_thd(runner.raw("thd.raw"), tone)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        supply = float(os.environ["SIGNOFF_VDD"])
        with open(os.environ["SIGNOFF_HEADER"]) as handle:
            header = handle.read().splitlines()
        with open(os.environ["SIGNOFF_NETLIST"]) as handle:
            netlist = handle.read().splitlines()
        if not os.path.isfile(OSDI):
            raise ModelError(f"{OSDI} is missing (make model)")
        tone = thd_tone()
        with open(os.path.join(folder, "model.log"), "w") as log:
            runner = Runner(folder, header, netlist, log)
            # the transistor channel needs no fitted parameter, so it runs
            # beside the block benches; the model runs wait for it, as the
            # THD decks of both write into the same folder
            with ThreadPoolExecutor(1) as pool:
                transistor_runs = pool.submit(lambda: (channel_figures(runner), channel_thd(runner, tone)))
                parameters, notes = fit_blocks(runner, supply, tone)
                card = model_card(parameters)
                with open(os.path.join(folder, "curdrop_fit.lib"), "w") as handle:
                    handle.write("\n".join(card) + "\n")
                transistors, transistor_thd = transistor_runs.result()
            if transistors["idd_ua"] < DEAD_SUPPLY_SHARE * parameters["supply_current"] * 1e6 \
                    or abs(transistors["ref_offset_mv"]) > DEAD_REF_MV:
                raise ModelError(f"channel is dead: {transistors['idd_ua']:.4g} uA, ref {transistors['ref_offset_mv']:.4g} mV from mid-supply")
            model = channel_figures(runner, card)
            model_thd = channel_thd(runner, tone, card)
            error_db = thd_error_db(model_thd.thd_db, transistor_thd.thd_db)
    except (ModelError, rawfile.RawFileError, np.linalg.LinAlgError, ValueError, KeyError, OSError) as error:
        print(f"curdrop.model: error: {error}", file=sys.stderr)
        return 1

    print(f"thd_error_db = {error_db:.3f}")
    print(f"model_thd_db = {model_thd.thd_db:.2f}")
    print(f"transistor_thd_db = {transistor_thd.thd_db:.2f}")
    for harmonic in (2, 3):
        print(f"model_hd{harmonic}_db = {model_thd.hd_db(harmonic):.2f}")
        print(f"transistor_hd{harmonic}_db = {transistor_thd.hd_db(harmonic):.2f}")
    for figure, unit, digits in (("gain", "db", 3), ("noise", "uv", 4), ("offset", "uv", 3), ("idd", "ua", 2)):
        print(f"model_{figure}_{unit} = {model[f'{figure}_{unit}']:.{digits}f}")
        print(f"transistor_{figure}_{unit} = {transistors[f'{figure}_{unit}']:.{digits}f}")
    for name, value in notes.items():
        print(f"{name} = {value:.6g}")
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
