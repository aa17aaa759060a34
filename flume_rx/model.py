import json
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np
from scipy import optimize, special

from . import measure, spice, stimulus
from .measure import MeasureError
from .waves import WaveError, read

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "bench" / "model"

SECTIONS = 24
MIDBAND = measure.MIDBAND
NOISE_LOW = 10e3
NOISE_HIGH = 400e6

# forward sweeps run dec 20 from 1 Hz, so 10 MHz is point 140
MIDBAND_POINT = 140
FIT_LOW = 1e6
FIT_HIGH = 4e9
FIT_STARTS = ((8.5, 9.2, -0.2, 9.7, 0.0), (8.7, 9.4, 0.0, 9.9, -0.2), (8.6, 9.0, -0.3, 9.5, 0.2))

EYE_SAMPLES = 64
MILLION_SAMPLES = 16
MILLION_BITS = 10 ** 6
NOISE_SEEDS = {"prbs7": 1, "runs": 2}
TARGET_ERROR_RATIO = 1e-12
# the datasheet's overload must stay within this, the largest peak whose swing the limiter sweep spans
LIMITER_PEAK = 2e-3
SENSITIVITY_STEPS = 40

PARAMETERS = {
    "inb_ohm": "number",
    "ina_ohm": "number",
    "share": "number",
    "coupling_s": "number",
    "real_poles_hz": "list",
    "pole_pairs": "pairs",
    "gm_s": "number",
    "line_ohm": "number",
    "line_f": "number",
    "end_f": "number",
    "partial_ohm": "number",
    "fast_ohm": "number",
    "sections": "count",
    "limiter_high_v": "number",
    "limiter_low_v": "number",
    "offset_v": "number",
    "noise_hz": "list",
    "noise_v": "list",
}


class ModelError(Exception):
    pass


# parameter file

def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def check(parameters, source="parameters"):
    if not isinstance(parameters, dict):
        raise ModelError(f"{source}: not a JSON object")
    for name, kind in PARAMETERS.items():
        if name not in parameters:
            raise ModelError(f"{source}: parameter {name} is missing")
        value = parameters[name]
        if kind == "number" and not _finite(value):
            raise ModelError(f"{source}: {name} is not a finite number: {value!r}")
        if kind == "count" and not (isinstance(value, int) and not isinstance(value, bool) and value >= 1):
            raise ModelError(f"{source}: {name} is not a positive whole number: {value!r}")
        if kind == "list" and not (isinstance(value, list) and all(_finite(item) for item in value)):
            raise ModelError(f"{source}: {name} is not a list of numbers: {value!r}")
        if kind == "pairs" and not (isinstance(value, list) and all(
                isinstance(pair, list) and len(pair) == 2 and all(_finite(item) for item in pair)
                for pair in value)):
            raise ModelError(f"{source}: {name} is not a list of [frequency, q] pairs: {value!r}")

    if len(parameters["noise_hz"]) != len(parameters["noise_v"]) or len(parameters["noise_hz"]) < 2:
        raise ModelError(f"{source}: noise_hz and noise_v must be lists of equal length, two or more")
    if np.any(np.diff(parameters["noise_hz"]) <= 0) or min(parameters["noise_hz"]) <= 0:
        raise ModelError(f"{source}: noise_hz is not positive and increasing")
    if min(parameters["noise_v"]) <= 0:
        raise ModelError(f"{source}: noise_v holds a density that is not positive")
    for name in ("line_ohm", "line_f", "end_f", "partial_ohm", "fast_ohm", "coupling_s",
                 "limiter_high_v", "limiter_low_v"):
        if parameters[name] <= 0:
            raise ModelError(f"{source}: {name} must be positive, not {parameters[name]!r}")
    if any(pole <= 0 for pole in parameters["real_poles_hz"]) or any(
            frequency <= 0 or q <= 0 for frequency, q in parameters["pole_pairs"]):
        raise ModelError(f"{source}: poles must have positive frequencies and q")
    return parameters


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no parameter file")
    text = path.read_text(errors="replace")
    try:
        parameters = json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not a whole JSON parameter file ({error})") from None
    return check(parameters, str(path))


def save(parameters, path):
    check(parameters, str(path))
    Path(path).write_text(json.dumps(parameters, indent=1) + "\n")


# forward path

def coupling(parameters, s):
    """Share of the photocurrent that the 10 nF passes to ina, a high-pass of the rig."""
    tau = parameters["coupling_s"]
    return parameters["share"] * s * tau / (1 + s * tau)


def poles(parameters, s):
    response = np.ones_like(s)
    for pole in parameters["real_poles_hz"]:
        response = response / (1 + s / (2 * math.pi * pole))
    for frequency, q in parameters["pole_pairs"]:
        omega = 2 * math.pi * frequency
        response = response / (1 + s / (omega * q) + (s / omega) ** 2)
    return response


def light_path(parameters, s):
    return (parameters["inb_ohm"] + coupling(parameters, s) * parameters["ina_ohm"]) * poles(parameters, s)


def return_path(parameters, s):
    # current that the gm pair returns to ina partly leaks through the 10 nF into the rig
    leak = (1 - parameters["share"]) * s * parameters["coupling_s"] / (1 + s * parameters["coupling_s"])
    return (parameters["ina_ohm"] * (1 - leak) + parameters["inb_ohm"]) / 2 * poles(parameters, s)


# cancellation loop

def line(parameters, s, bypass="none"):
    """Transfer of the lpf line, an RC ladder of equal sections loaded by its capacitors."""
    total = parameters["line_ohm"]
    kept = {"none": total, "partial": parameters["partial_ohm"], "fast": parameters["fast_ohm"]}[bypass]
    sections = parameters["sections"]
    resistance = kept / sections
    capacitance = parameters["line_f"] * kept / total / sections

    # chain from the far end, where the capacitors and half a section's own capacitance sit
    s = np.asarray(s, dtype=complex)
    voltage = np.ones_like(s)
    current = s * (parameters["end_f"] + capacitance / 2) * voltage
    for section in range(sections):
        voltage = voltage + resistance * current
        if section < sections - 1:
            current = current + s * capacitance * voltage
    return 1 / voltage


def loop_gain(parameters, s, bypass="none"):
    return parameters["gm_s"] * return_path(parameters, s) * line(parameters, s, bypass)


def loop_gain_dc(parameters):
    return parameters["gm_s"] * (parameters["ina_ohm"] + parameters["inb_ohm"]) / 2


def transimpedance(parameters, frequency, bypass="none"):
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    return light_path(parameters, s) / (1 + loop_gain(parameters, s, bypass))


# static limiter

def limiter(parameters, linear):
    linear = np.asarray(linear, dtype=float)
    high = parameters["limiter_high_v"]
    low = parameters["limiter_low_v"]
    return np.where(linear >= 0, high * np.tanh(linear / high), low * np.tanh(linear / low))


def operating_output(parameters, average=stimulus.CURRENT_AVERAGE):
    dc = parameters["inb_ohm"] * average / (1 + loop_gain_dc(parameters))
    return parameters["offset_v"] + dc


# small-signal figures

def figures(parameters):
    frequency = np.logspace(2, 10, 1601)
    try:
        result = measure.ac(frequency, np.abs(transimpedance(parameters, frequency)))
    except MeasureError as error:
        raise ModelError(f"model transimpedance: {error}") from None
    result["loop_gain"] = loop_gain_dc(parameters)
    result["in_rms_ua"] = input_noise(parameters) * 1e6
    result["offset_lit_mv"] = operating_output(parameters) * 1e3
    return result


def noise_density(parameters, frequency):
    known = np.asarray(parameters["noise_hz"])
    density = np.asarray(parameters["noise_v"])
    # flat below the first point, nothing past the last
    inside = np.interp(np.log(np.clip(frequency, known[0], known[-1])), np.log(known), np.log(density))
    return np.where(np.asarray(frequency) <= known[-1], np.exp(inside), 0.0)


def input_noise(parameters):
    frequency = np.logspace(math.log10(NOISE_LOW), math.log10(NOISE_HIGH), 2001)
    power = noise_density(parameters, frequency) ** 2
    total = np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency))
    return math.sqrt(total) / abs(transimpedance(parameters, MIDBAND))


# waveforms

def light(bits, samples_per_bit, peak=stimulus.CURRENT_ONE):
    """Photocurrent of one period of a repeated pattern, sampled from its first bit boundary."""
    bits = np.asarray(bits)
    levels = np.where(bits == 1, peak, 0.0)
    before = np.roll(levels, 1)
    offset = np.arange(samples_per_bit) * (stimulus.BIT_TIME / samples_per_bit)
    ramp = np.clip(offset / stimulus.EDGE_TIME, 0, 1)
    return (before[:, None] + (levels - before)[:, None] * ramp[None, :]).ravel()


def periodic_response(parameters, bits, samples_per_bit, peak=stimulus.CURRENT_ONE):
    """Linear output, in its steady state, to the pattern repeated without end."""
    current = light(bits, samples_per_bit, peak) - peak / 2
    step = stimulus.BIT_TIME / samples_per_bit
    frequency = np.fft.rfftfreq(current.size, step)
    return np.fft.irfft(np.fft.rfft(current) * transimpedance(parameters, frequency), current.size)


def output(parameters, linear, average=stimulus.CURRENT_AVERAGE):
    return operating_output(parameters, average) + limiter(parameters, linear)


def eye_record(parameters, bits, stop, peak=stimulus.CURRENT_ONE):
    """The model's outp - outn against time from 0 to stop, for the pattern's bits repeated."""
    period = len(bits)
    step = stimulus.BIT_TIME / EYE_SAMPLES
    wave = output(parameters, periodic_response(parameters, bits, EYE_SAMPLES, peak), peak / 2)
    time = np.arange(math.ceil(stop / step) + 1) * step
    index = np.round((time - stimulus.FIRST_BIT) / step).astype(int) % (period * EYE_SAMPLES)
    return time, wave[index]


def eye(parameters, peak=stimulus.CURRENT_ONE):
    bits = stimulus.pattern("eye")
    if bits[:127] != stimulus.prbs7(127) or bits != stimulus.covering(stimulus.EYE_STOP):
        raise ModelError("the eye pattern is not PRBS7 repeated")
    time, difference = eye_record(parameters, stimulus.prbs7(127), stimulus.EYE_STOP, peak)
    return measure.eye(time, difference / 2, -difference / 2, bits)["eye_height_mv"]


# bit-error ratio with gaussian noise

def error_ratio(parameters, peak, noise_rms):
    """PRBS7 sliced at 0 V at the phase of the fewest errors, with noise_rms volts of gaussian noise at the output."""
    if not noise_rms > 0:
        raise ModelError(f"output noise of {noise_rms!r} V is not positive")
    period = stimulus.prbs7(127)
    wave = output(parameters, periodic_response(parameters, period, EYE_SAMPLES, peak), peak / 2)
    levels = np.asarray(period)[:, None] == 1
    best = None
    for shift in range(measure.DELAY_SPAN):
        samples = np.roll(wave.reshape(len(period), EYE_SAMPLES), -shift, axis=0)
        margin = np.where(levels, samples, -samples) / noise_rms
        ratio = np.min(np.mean(special.erfc(margin / math.sqrt(2)) / 2, axis=0))
        best = ratio if best is None else min(best, ratio)
    return float(best)


def sensitivity(parameters, noise_rms, target=TARGET_ERROR_RATIO, highest=stimulus.CURRENT_ONE):
    """Smallest peak photocurrent whose bit-error ratio is at most target, by bisection below highest."""
    if error_ratio(parameters, highest, noise_rms) > target:
        raise ModelError(f"the bit-error ratio at {highest * 1e6:.4g} uA is over {target:.3g}")
    low, high = 0.0, highest
    for _ in range(SENSITIVITY_STEPS):
        middle = (low + high) / 2
        if error_ratio(parameters, middle, noise_rms) <= target:
            high = middle
        else:
            low = middle
    return high


# million-bit run

def runs_pattern():
    sequence = stimulus.prbs7(127)
    return sequence + [1] * stimulus.RUN_LENGTH + sequence + [0] * stimulus.RUN_LENGTH


def shaped_noise(parameters, count, step, seed):
    generator = np.random.default_rng(seed)
    white = generator.standard_normal(count)
    frequency = np.fft.rfftfreq(count, step)
    frequency[0] = frequency[1]
    # unit white noise has a one-sided density of 2 step, which this scales to the density
    scale = noise_density(parameters, frequency) / math.sqrt(2 * step)
    return np.fft.irfft(np.fft.rfft(white) * scale, count)


def million(parameters, period, count, seed, samples_per_bit=MILLION_SAMPLES):
    # four more bits than are judged, so that every phase over four bits of delay sees count bits
    span = measure.DELAY_SPAN
    period = np.asarray(period)
    total = count + span
    repeats = -(-total // len(period))
    bits = np.tile(period, repeats)[:count]
    linear = np.tile(periodic_response(parameters, period, samples_per_bit), repeats)
    linear = linear[:total * samples_per_bit]
    linear = linear + shaped_noise(parameters, linear.size, stimulus.BIT_TIME / samples_per_bit, seed)
    wave = output(parameters, linear).reshape(total, samples_per_bit)

    best = None
    for delay in range(span * samples_per_bit):
        shift, phase = divmod(delay, samples_per_bit)
        samples = wave[shift:count + shift, phase]
        levels = bits
        height = samples[levels == 1].min() - samples[levels == 0].max()
        if best is None or height > best[0]:
            best = (height, samples, levels)

    height, samples, levels = best
    ones = samples[levels == 1]
    zeros = samples[levels == 0]
    errors = int(np.count_nonzero((samples > 0) != (levels == 1)))
    q = (ones.mean() - zeros.mean()) / (ones.std() + zeros.std())
    return {"eye_mv": height * 1e3, "errors": errors, "q": q, "bits": int(levels.size)}


def million_figures(parameters, count=MILLION_BITS):
    result = {}
    for name, period in (("prbs7", stimulus.prbs7(127)), ("runs", runs_pattern())):
        run = million(parameters, period, count, NOISE_SEEDS[name])
        result[f"{name}_eye_mv"] = run["eye_mv"]
        result[f"{name}_errors"] = run["errors"]
        result[f"{name}_q"] = run["q"]
    return result


# block runs

def printed(path, names):
    text = Path(path).read_text(errors="replace") if Path(path).is_file() else ""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", text, re.MULTILINE)
        if not found:
            raise ModelError(f"{path}: {name} is not printed")
        try:
            values[name] = float(found[-1])
        except ValueError:
            raise ModelError(f"{path}: {name} = {found[-1]!r} is not a number") from None
        if not math.isfinite(values[name]):
            raise ModelError(f"{path}: {name} is {values[name]}")
    return values


def complex_column(path):
    frequency, real, imaginary = read(path, 3)
    return frequency, real + 1j * imaginary


def fit_poles(frequency, response):
    """One real pole and two pairs, fitted to the light path above the coupling's corner."""
    chosen = (frequency >= FIT_LOW) & (frequency <= FIT_HIGH)
    frequency = frequency[chosen]
    response = response[chosen]
    s = 2j * math.pi * frequency

    def unpack(values):
        return {"real_poles_hz": [10 ** values[0]],
                "pole_pairs": [[10 ** values[1], 10 ** values[2]], [10 ** values[3], 10 ** values[4]]]}

    def residual(values):
        shape = poles(unpack(values[:5]), s) * values[5]
        error = np.log(shape / response)
        return np.concatenate([error.real, error.imag])

    lower = [7, 7, -1, 7, -1, 0]
    upper = [11, 11, 0.7, 11, 0.7, np.inf]
    best = None
    for start in FIT_STARTS:
        result = optimize.least_squares(residual, list(start) + [abs(response[0])], bounds=(lower, upper))
        if best is None or result.cost < best.cost:
            best = result
    error = np.sqrt(2 * best.cost / frequency.size)
    if not best.success or error > 0.05:
        raise ModelError(f"pole fit leaves an rms log error of {error:.3g}")
    return unpack(best.x[:5])


def fit_coupling(frequency, light_response, inb_ohm, ina_ohm, share):
    chosen = (frequency >= 10) & (frequency <= 1e6)
    s = 2j * math.pi * frequency[chosen]
    target = light_response[chosen]

    def residual(log_tau):
        tau = 10 ** log_tau[0]
        model = inb_ohm + share * s * tau / (1 + s * tau) * ina_ohm
        error = (model - target) / abs(target)
        return np.concatenate([error.real, error.imag])

    result = optimize.least_squares(residual, [-4.0], bounds=([-7], [-1]))
    return 10 ** result.x[0]


def sweep(folder):
    """The limiter sweep's three parts, coarse reach, fine centre and coarse reach, joined at their shared ends."""
    currents, outputs = [], []
    for part in ("low", "centre", "high"):
        current, output_v = read(Path(folder) / f"forward_sweep_{part}.dat", 2)
        if currents:
            if abs(current[0] - currents[-1][-1]) > 1e-12:
                raise ModelError(f"the limiter sweep's {part} part starts at {current[0] * 1e6:.4g} uA, "
                                 f"not where the part before it ends")
            current, output_v = current[1:], output_v[1:]
        currents.append(current)
        outputs.append(output_v)
    return np.concatenate(currents), np.concatenate(outputs)


def fit_limiter(current, output_v):
    centre = int(np.argmin(np.abs(current - stimulus.CURRENT_AVERAGE)))
    if not 0 < centre < current.size - 1 or abs(current[centre] - stimulus.CURRENT_AVERAGE) > 1e-9:
        raise ModelError("the limiter sweep does not hold the average photocurrent inside it")
    slope = (output_v[centre + 1] - output_v[centre - 1]) / (current[centre + 1] - current[centre - 1])
    linear = slope * (current - current[centre])
    swing = output_v - output_v[centre]

    shortfall = []
    for end in (0.0, 2 * stimulus.CURRENT_AVERAGE):
        point = int(np.argmin(np.abs(current - end)))
        shortfall.append(100 * (1 - swing[point] / linear[point]))

    # each point weighs for the current between its neighbours' midpoints, so the fine centre and the
    # coarse reach count as a sweep of even steps would; the widest step weighs 1
    span = np.gradient(current)
    weight = np.sqrt(span / span.max())

    def full_scale(side):
        chosen = side & (np.abs(linear) > 0)

        def residual(log_scale):
            scale = 10 ** log_scale[0]
            return weight[chosen] * (scale * np.tanh(linear[chosen] / scale) - swing[chosen])

        result = optimize.least_squares(residual, [math.log10(4 * np.abs(linear).max())], bounds=([-3], [2]))
        return 10 ** result.x[0]

    return {
        "limiter_high_v": full_scale(linear > 0),
        "limiter_low_v": full_scale(linear < 0),
        "compression_pct": max(shortfall),
        "sweep_ohm": slope,
    }


def fit(folder):
    folder = Path(folder)
    frequency, light_response = complex_column(folder / "forward_light.dat")
    inb_frequency, inb_response = complex_column(folder / "forward_inb.dat")
    ina_frequency, ina_response = complex_column(folder / "forward_ina.dat")
    if not (np.array_equal(frequency, inb_frequency) and np.array_equal(frequency, ina_frequency)):
        raise ModelError("the forward sweeps do not share their frequencies")
    if frequency.size <= MIDBAND_POINT or abs(frequency[MIDBAND_POINT] / MIDBAND - 1) > 1e-6:
        raise ModelError(f"forward sweep point {MIDBAND_POINT} is not at 10 MHz")

    # per-input transimpedance at the lowest frequency, where no current leaks through the 10 nF
    inb_ohm = inb_response[0].real
    ina_ohm = -ina_response[0].real
    if not (inb_ohm > 0 and ina_ohm > 0):
        raise ModelError(f"forward gains have the wrong sign: inb {inb_ohm:.4g}, ina {-ina_ohm:.4g} ohm")
    share = abs(light_response[MIDBAND_POINT] - inb_response[MIDBAND_POINT]) / ina_ohm

    forward = printed(folder / "forward.log", ("offset_dark_mv", "offset_lit_mv", "offset_open_mv", "gm_us",
                                                "loop_gain_direct", "gate_pf"))
    if abs(forward["offset_open_mv"] - forward["offset_lit_mv"]) > 0.5:
        raise ModelError(f"the opened loop moves the output from {forward['offset_lit_mv']:.4g} "
                         f"to {forward['offset_open_mv']:.4g} mV")
    if not forward["gate_pf"] > 0:
        raise ModelError(f"the gm gates load the line with {forward['gate_pf']:.4g} pF")
    line_figures = printed(folder / "line.log", ("line_ohm", "partial_ohm", "fast_ohm", "line_pf", "total_pf"))
    current, output_v = sweep(folder)
    low, high = stimulus.CURRENT_AVERAGE - LIMITER_PEAK / 2, stimulus.CURRENT_AVERAGE + LIMITER_PEAK / 2
    if abs(current[0] - low) > 1e-12 or abs(current[-1] - high) > 1e-12:
        raise ModelError(f"the limiter sweep does not run from {low * 1e6:.4g} to {high * 1e6:.4g} uA")
    limits = fit_limiter(current, output_v)
    noise_frequency, noise_v = read(folder / "noise_density.dat", 2)

    parameters = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "inb_ohm": inb_ohm,
        "ina_ohm": ina_ohm,
        "share": share,
        "coupling_s": fit_coupling(frequency, light_response, inb_ohm, ina_ohm, share),
        **fit_poles(frequency, light_response),
        "gm_s": forward["gm_us"] * 1e-6,
        "line_ohm": line_figures["line_ohm"],
        "line_f": line_figures["line_pf"] * 1e-12,
        # the line ends in its capacitors and the gm pair's gates
        "end_f": (line_figures["total_pf"] - line_figures["line_pf"] + forward["gate_pf"]) * 1e-12,
        "partial_ohm": line_figures["partial_ohm"],
        "fast_ohm": line_figures["fast_ohm"],
        "sections": SECTIONS,
        "limiter_high_v": limits["limiter_high_v"],
        "limiter_low_v": limits["limiter_low_v"],
        "offset_v": forward["offset_dark_mv"] * 1e-3,
        "noise_hz": noise_frequency.tolist(),
        "noise_v": noise_v.tolist(),
    }
    extra = {
        "compression_pct": limits["compression_pct"],
        "loop_gain_direct": forward["loop_gain_direct"],
        "offset_lit_transistors_mv": forward["offset_lit_mv"],
    }
    return check(parameters, "fitted parameters"), extra


# running the decks

def simulate(names, folder):
    try:
        decks = [spice.prepare(DECKS / f"{name}.spice", Path(folder) / f"{name}.sp") for name in names]
        return spice.simulate_all(decks, len(decks))
    except spice.RunError as error:
        raise ModelError(str(error)) from None


def transistor_eye(folder):
    try:
        time_values, outp, outn = read(Path(folder) / "eye.dat", 3, until=stimulus.EYE_STOP)
        return measure.eye(time_values, outp, outn, stimulus.pattern("eye"))["eye_height_mv"]
    except (WaveError, MeasureError) as error:
        raise ModelError(f"transistor eye: {error}") from None


def bench():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            raise ModelError(f"{name} is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    start = time.monotonic()

    # the block runs side by side, because the limiter sweep and the transistor eye each take about half the bench
    simulate(("forward", "line", "noise", "eye"), folder)
    fitted, extra = fit(folder)
    save(fitted, folder / "model.json")
    parameters = load(folder / "model.json")
    simulated = time.monotonic() - start

    model_eye = eye(parameters)
    transistor = transistor_eye(folder)
    result = {
        "eye_error_pct": 100 * abs(model_eye - transistor) / transistor,
        "eye_model_mv": model_eye,
        "eye_transistors_mv": transistor,
        "compression_pct": extra["compression_pct"],
        "limiter_peak_ua": LIMITER_PEAK * 1e6,
    }
    result.update(figures(parameters))
    result["loop_gain_transistors"] = extra["loop_gain_direct"]
    result["offset_lit_transistors_mv"] = extra["offset_lit_transistors_mv"]

    before = time.monotonic()
    result.update(million_figures(parameters))
    result["million_s"] = time.monotonic() - before
    result["simulation_s"] = simulated
    return result


# command line

def report(result):
    for name, value in result.items():
        if not math.isfinite(value):
            raise ModelError(f"{name} is {value}")
    for name, value in result.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")


def main(argv):
    usage = "usage: python3 -m flume_rx.model bench | million PARAMETER_FILE"
    try:
        if argv == ["bench"]:
            report(bench())
        elif len(argv) == 2 and argv[0] == "million":
            parameters = load(argv[1])
            result = figures(parameters)
            result.update(million_figures(parameters))
            report(result)
        else:
            print(usage, file=sys.stderr)
            return 2
    except (ModelError, WaveError, MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
