import math
import os
import sys
from pathlib import Path

import numpy as np

from . import noise, stimulus
from .stimulus import BIT_TIME, FIRST_BIT, RUN_LENGTH
from .waves import WaveError, read

DELAY_STEPS = 64
DELAY_SPAN = 4
PRBS_PERIOD = 127

EYE_START = 300e-9
EYE_BITS = 2 * PRBS_PERIOD
CID_START = 100e-9
RUN_EARLY = 10
RUN_LATE = 100
MIDBAND = 10e6
SUPPLY_LOW = 10e3
SUPPLY_HIGH = 400e6
EARLIEST_RELEASE = 150e-9
WAKE_LIMIT = 1e-6
SETTLED_WINDOW = 300e-9
TOLERANCE = 0.1
FAST_LIMIT = 0.1
WAKE_RUNS = ("nominal", "high", "low")
COMMON_BAND = 10e-3
EYE_OPENING = 35e-3


class MeasureError(Exception):
    pass


# sampling

def instants(indices, delay):
    return FIRST_BIT + np.asarray(indices) * BIT_TIME + delay


def sample(time, values, at):
    at = np.asarray(at)
    if at.size == 0:
        raise MeasureError("no bits to sample")
    outside = at[(at < time[0]) | (at > time[-1])]
    if outside.size:
        raise MeasureError(
            f"sample at {outside[0] * 1e9:.4g} ns lies outside the record "
            f"({time[0] * 1e9:.4g} to {time[-1] * 1e9:.4g} ns)")
    return np.interp(at, time, values)


def centred_after(count, start):
    first = math.floor((start - FIRST_BIT) / BIT_TIME - 0.5) + 1
    return np.arange(max(first, 0), count)


def height(samples, levels):
    ones = samples[levels == 1]
    zeros = samples[levels == 0]
    if ones.size == 0 or zeros.size == 0:
        raise MeasureError("the bits hold only one level")
    return ones.min() - zeros.max()


def amplitude(samples, levels):
    value = samples[levels == 1].mean() - samples[levels == 0].mean()
    if not value > 0:
        raise MeasureError(f"eye amplitude is {value * 1e3:.4g} mV, not positive")
    return value


def best_delay(time, difference, bits, indices):
    delays = np.arange(DELAY_SPAN * DELAY_STEPS + 1) * (BIT_TIME / DELAY_STEPS)
    levels = bits[indices]
    heights = [height(sample(time, difference, instants(indices, delay)), levels)
               for delay in delays]
    best = int(np.argmax(heights))
    return delays[best], heights[best]


# eye

def eye(time, outp, outn, bits):
    bits = np.asarray(bits)
    indices = centred_after(len(bits), EYE_START)[:EYE_BITS]
    if indices.size < EYE_BITS:
        raise MeasureError(f"pattern holds {indices.size} bits after 300 ns, {EYE_BITS} needed")
    delay, value = best_delay(time, outp - outn, bits, indices)
    levels = bits[indices]
    samples = sample(time, outp - outn, instants(indices, delay))
    spread = samples[levels == 1].mean() - samples[levels == 0].mean()
    return {"eye_height_mv": value * 1e3, "eye_amplitude_mv": spread * 1e3, "delay_ns": delay * 1e9}


def eye_width(time, outp, outn, bits, opening=EYE_OPENING):
    """Span of phases around the best one at which the vertical opening is at least opening, in seconds."""
    bits = np.asarray(bits)
    indices = centred_after(len(bits), EYE_START)[:EYE_BITS]
    if indices.size < EYE_BITS:
        raise MeasureError(f"pattern holds {indices.size} bits after 300 ns, {EYE_BITS} needed")
    levels = bits[indices]
    delays = np.arange(DELAY_SPAN * DELAY_STEPS + 1) * (BIT_TIME / DELAY_STEPS)
    heights = np.array([height(sample(time, outp - outn, instants(indices, delay)), levels)
                        for delay in delays])

    # the best phase within the middle bits, so that the opening around it lies inside the scan
    middle = (delays >= BIT_TIME) & (delays <= (DELAY_SPAN - 1) * BIT_TIME)
    best = int(np.argmax(np.where(middle, heights, -np.inf)))
    if heights[best] < opening:
        return 0.0
    left = best
    while left > 0 and heights[left - 1] >= opening:
        left -= 1
    right = best
    while right < delays.size - 1 and heights[right + 1] >= opening:
        right += 1
    if left == 0 or right == delays.size - 1:
        raise MeasureError("the eye stays open over the whole phase scan")

    def edge(outside, inside):
        share = (opening - heights[outside]) / (heights[inside] - heights[outside])
        return delays[outside] + share * (delays[inside] - delays[outside])

    return edge(right + 1, right) - edge(left - 1, left)


# consecutive identical digits

def inserted_runs(bits):
    # take the runs by position, because the prbs digits beside a run can lengthen it
    starts = (PRBS_PERIOD, 2 * PRBS_PERIOD + RUN_LENGTH)
    if len(bits) != 3 * PRBS_PERIOD + 2 * RUN_LENGTH:
        raise MeasureError(f"pattern holds {len(bits)} bits, not prbs, run, prbs, run, prbs")
    runs = []
    for start in starts:
        run = bits[start:start + RUN_LENGTH]
        if np.any(run != run[0]):
            raise MeasureError(f"bits {start} to {start + RUN_LENGTH - 1} are not one run")
        runs.append((start, int(run[0])))
    if sorted(digit for _, digit in runs) != [0, 1]:
        raise MeasureError("pattern must hold one run of ones and one of zeros")
    return runs


def cid(time, outp, outn, bits):
    bits = np.asarray(bits)
    difference = outp - outn
    runs = inserted_runs(bits)
    training = centred_after(PRBS_PERIOD, CID_START)
    delay, _ = best_delay(time, difference, bits, training)

    everything = np.arange(len(bits))
    at = instants(everything, delay)
    counted = everything[(at > CID_START) & (at <= time[-1])]
    received = sample(time, difference, instants(counted, delay)) > 0
    errors = int(np.count_nonzero(received != (bits[counted] == 1)))

    figures = {}
    for start, digit in runs:
        segment = np.arange(start - PRBS_PERIOD, start)
        segment = segment[instants(segment, delay) > CID_START]
        scale = amplitude(sample(time, difference, instants(segment, delay)), bits[segment])
        early, late = sample(time, difference,
                             instants([start + RUN_EARLY - 1, start + RUN_LATE - 1], delay))
        figures["shift_ones_pct" if digit else "shift_zeros_pct"] = abs(late - early) / scale * 100

    return {
        "shift_pct": max(figures["shift_ones_pct"], figures["shift_zeros_pct"]),
        "shift_ones_pct": figures["shift_ones_pct"],
        "shift_zeros_pct": figures["shift_zeros_pct"],
        "bit_errors": errors,
    }


# transimpedance and cutoffs

def crossing(log_frequency, level_db, start, target):
    x0, y0 = start
    for x1, y1 in zip(log_frequency, level_db):
        if y1 <= target:
            return 10 ** (x0 + (target - y0) * (x1 - x0) / (y1 - y0))
        x0, y0 = x1, y1
    return None


def ac(frequency, zt):
    if np.any(zt <= 0):
        raise MeasureError("transimpedance is not positive everywhere")
    if not frequency[0] <= MIDBAND <= frequency[-1]:
        raise MeasureError(
            f"sweep from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz misses 10 MHz")

    log_frequency = np.log10(frequency)
    middle = math.log10(MIDBAND)
    reference = 20 * math.log10(np.interp(middle, log_frequency, zt))
    level_db = 20 * np.log10(zt)
    target = reference - 3

    above = frequency > MIDBAND
    below = frequency < MIDBAND
    high = crossing(log_frequency[above], level_db[above], (middle, reference), target)
    low = crossing(log_frequency[below][::-1], level_db[below][::-1], (middle, reference), target)
    if high is None:
        raise MeasureError(f"no upper -3 dB point up to {frequency[-1]:.4g} Hz")
    if low is None:
        raise MeasureError(f"no lower -3 dB point down to {frequency[0]:.4g} Hz")

    return {"zt_dbohm": reference, "f_high_mhz": high / 1e6, "f_low_khz": low / 1e3}


# supply rejection

def psrr(frequency, supply, zt_frequency, zt):
    """supply is |outp - outn| per volt of vdd, zt the transimpedance, both against frequency."""
    # ngspice's decade sweep may stop a hair short of its end point
    if frequency[0] > SUPPLY_LOW * (1 + 1e-6) or frequency[-1] < SUPPLY_HIGH * (1 - 1e-3):
        raise MeasureError(
            f"supply sweep from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz "
            f"does not cover 10 kHz to 400 MHz")
    if not zt_frequency[0] <= MIDBAND <= zt_frequency[-1]:
        raise MeasureError(
            f"transimpedance sweep from {zt_frequency[0]:.4g} to {zt_frequency[-1]:.4g} Hz misses 10 MHz")
    if np.any(zt <= 0):
        raise MeasureError("transimpedance is not positive everywhere")

    inside = (frequency >= SUPPLY_LOW * (1 - 1e-6)) & (frequency <= SUPPLY_HIGH * (1 + 1e-6))
    peak = int(np.argmax(np.where(inside, supply, -np.inf)))
    midband = 10 ** np.interp(math.log10(MIDBAND), np.log10(zt_frequency), np.log10(zt))
    return {
        "psrr_ua_per_v": supply[peak] / midband * 1e6,
        "psrr_peak_khz": frequency[peak] / 1e3,
        "supply_gain_v_per_v": supply[peak],
        "psrr_zt_ohm": midband,
    }


# wake-up

def record_end(release):
    """Where a release's record must reach: the 1 us limit and the settled window after it."""
    return release + WAKE_LIMIT + SETTLED_WINDOW


def release_time(time, pd, vdd):
    falling = np.flatnonzero((pd[:-1] >= vdd / 2) & (pd[1:] < vdd / 2))
    if pd[0] < vdd / 2 or falling.size != 1:
        raise MeasureError("pd does not start high and fall once in the run")
    return time[falling[0] + 1]


def wakeup(reference, run, bits, vdd):
    """reference and run are (time, outp, outn, fast, partial, pd), as read from the files."""
    bits = np.asarray(bits)
    reference_time, reference_outp, reference_outn = reference[:3]
    run_time, run_outp, run_outn, _, _, run_pd = run

    for name, level in zip(("fast", "partial"), reference[3:5]):
        if level.max() > FAST_LIMIT * vdd:
            raise MeasureError(
                f"{name} reaches {level.max():.3g} V in the reference run, "
                f"above {FAST_LIMIT * vdd:.3g} V")
    if reference[5].max() > vdd / 2:
        raise MeasureError(f"pd reaches {reference[5].max():.3g} V in the reference run")

    release = release_time(run_time, run_pd, vdd)
    if release < EARLIEST_RELEASE:
        raise MeasureError(f"pd falls at {release * 1e9:.4g} ns, before the operating point has settled")

    # 1 ps of slack for the printed digits
    needed = record_end(release) - 1e-12
    if run_time[-1] < needed:
        raise MeasureError(
            f"the run ends at {run_time[-1] * 1e9:.4g} ns, short of its settled window, "
            f"which ends at {record_end(release) * 1e9:.4g} ns")
    if reference_time[-1] < run_time[-1] - 1e-12:
        raise MeasureError(
            f"the reference ends at {reference_time[-1] * 1e9:.4g} ns, "
            f"before the run at {run_time[-1] * 1e9:.4g} ns")

    reference_difference = reference_outp - reference_outn
    run_difference = run_outp - run_outn

    # every candidate delay must sample inside the reference record
    training = centred_after(len(bits), EYE_START)
    training = training[instants(training, DELAY_SPAN * BIT_TIME) <= reference_time[-1]]
    delay, _ = best_delay(reference_time, reference_difference, bits, training)
    scale = amplitude(sample(reference_time, reference_difference, instants(training, delay)),
                      bits[training])

    end = min(reference_time[-1], run_time[-1])
    everything = np.arange(len(bits))
    at = instants(everything, delay)
    at = at[(at > release) & (at <= end)]
    error = np.abs(sample(run_time, run_difference, at)
                   - sample(reference_time, reference_difference, at))
    late = at[error > TOLERANCE * scale]

    stale = late[late > run_time[-1] - SETTLED_WINDOW]
    if stale.size:
        raise MeasureError(
            f"{stale.size} bits in the last 300 ns still differ from the reference "
            f"by over 10% of the eye amplitude, the last at {stale[-1] * 1e9:.4g} ns")

    return (late[-1] - release if late.size else 0.0) * 1e9


# long release

def midband(frequency, zt):
    if not frequency[0] <= MIDBAND <= frequency[-1]:
        raise MeasureError(f"sweep from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz misses 10 MHz")
    if np.any(zt <= 0):
        raise MeasureError("transimpedance is not positive everywhere")
    return 10 ** np.interp(math.log10(MIDBAND), np.log10(frequency), np.log10(zt))


def release(record, eye_amplitude, vdd, stop):
    """record is (time, outp, outn, filtp, filtn, partial, pd); the settled values are those at stop."""
    time, outp, outn, filtp, filtn, partial, pd = record
    if time[-1] < stop - 1e-12:
        raise MeasureError(f"the record ends at {time[-1] * 1e6:.4g} us, short of {stop * 1e6:.4g} us")
    released = release_time(time, pd, vdd)

    # the partial step ends where partial falls, once, after the release
    after = time >= released
    high = partial[after] >= vdd / 2
    falls = np.flatnonzero(high[:-1] & ~high[1:])
    if not high[0] or falls.size != 1:
        raise MeasureError("partial does not start high at the release and fall once after it")
    partial_end = time[after][falls[0] + 1]

    difference = outp - outn
    late = time >= partial_end
    deviation = np.abs(difference[late] - difference[-1])
    worst = int(np.argmax(deviation))

    common = (filtp + filtn) / 2
    outside = np.flatnonzero(after & (np.abs(common - common[-1]) > COMMON_BAND))
    inside = np.flatnonzero(after & (np.abs(common - common[-1]) <= COMMON_BAND))
    # the last sample lies within the band by definition, so both are found
    first = time[inside[0]]
    stays = time[outside[-1] + 1] if outside.size else released

    # drift of the common mode over the last tenth of the record
    tail = time >= time[-1] - 0.1 * (time[-1] - released)
    return {
        "deviation_pct": deviation[worst] / eye_amplitude * 100,
        "deviation_mv": deviation[worst] * 1e3,
        "deviation_at_us": time[late][worst] * 1e6,
        "settled_mv": difference[-1] * 1e3,
        "eye_amplitude_from_zt_mv": eye_amplitude * 1e3,
        "partial_end_us": partial_end * 1e6,
        "common_final_v": common[-1],
        "common_within_us": (first - released) * 1e6,
        "common_stays_within_us": (stays - released) * 1e6,
        "common_tail_drift_mv": (common[-1] - common[tail][0]) * 1e3,
    }


# command line

def measure_eye(folder):
    time, outp, outn = read(folder / "eye.dat", 3, until=stimulus.stop_time("eye"))
    return eye(time, outp, outn, stimulus.pattern("eye"))


def measure_eye_peak(folder):
    time, outp, outn = read(folder / "eye.dat", 3, until=stimulus.stop_time("eye"))
    bits = stimulus.pattern("eye")
    figures = eye(time, outp, outn, bits)
    figures["eye_width_ps"] = eye_width(time, outp, outn, bits) * 1e12
    return figures


def measure_cid(folder):
    time, outp, outn = read(folder / "cid.dat", 3, until=stimulus.stop_time("cid"))
    return cid(time, outp, outn, stimulus.pattern("cid"))


def measure_ac(folder):
    frequency, zt = read(folder / "ac.dat", 2)
    return ac(frequency, zt)


def measure_psrr(folder):
    frequency, supply = read(folder / "psrr_supply.dat", 2)
    zt_frequency, zt = read(folder / "psrr_zt.dat", 2)
    return psrr(frequency, supply, zt_frequency, zt)


def measure_wakeup(folder, runs=WAKE_RUNS):
    text = os.environ.get("SIGNOFF_VDD", "1.8")
    try:
        vdd = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD is not a number: {text!r}") from None
    bits = stimulus.pattern("wake")
    reference = read(folder / "wake_ref.dat", 6)
    figures = {}
    for name in runs:
        run = read(folder / f"wake_{name}.dat", 6)
        figures[f"wake_{name}_ns"] = wakeup(reference, run, bits, vdd)
    figures["wake_ns"] = max(figures.values())
    return figures


def measure_noise(folder):
    return noise.measure(folder)


BENCHES = {
    "eye": measure_eye,
    "eye_peak": measure_eye_peak,
    "cid": measure_cid,
    "ac": measure_ac,
    "noise": measure_noise,
    "psrr": measure_psrr,
    "wakeup": measure_wakeup,
    "wakeup_mismatch": lambda folder: measure_wakeup(folder, runs=("nominal",)),
}


def print_figures(program, figures):
    """Each figure as 'name = value' for signoff; one that is not finite fails the bench."""
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"{program}: {name} is {value}", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


def run_bench(program, benches, argv, errors):
    """The command line of a post script: BENCH [FOLDER], the folder from SIGNOFF_DIR if not given."""
    if not 1 <= len(argv) <= 2 or argv[0] not in benches:
        print(f"usage: python3 -m flume_rx.{program} {{{','.join(benches)}}} [FOLDER]", file=sys.stderr)
        return 2
    bench = argv[0]
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{program} {bench}: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        figures = benches[bench](Path(folder))
    except errors as error:
        print(f"{program} {bench}: {error}", file=sys.stderr)
        return 1

    return print_figures(f"{program} {bench}", figures)


def main(argv):
    return run_bench("measure", BENCHES, argv, (WaveError, MeasureError, noise.NoiseError))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
