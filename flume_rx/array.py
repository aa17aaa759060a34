import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure, spice, stimulus
from .measure import MeasureError
from .spice import RunError
from .waves import WaveError, read

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "bench"
WORKERS = 2

DARK_START = stimulus.EYE_STOP - measure.EYE_BITS * stimulus.BIT_TIME
PD_STOP = 1e-6
PD_WINDOW = 100e-9


def victim_eye(folder, name, phase=0):
    time, outp, outn = read(folder / f"{name}.dat", 3, until=stimulus.stop_time("eye"))
    return measure.eye(time, outp, outn, stimulus.pattern("eye", phase))


def aggressor_eye(folder):
    # channel 1's eye against its own phase, which shows that the aggressors run the pattern they are given
    phase = stimulus.AGGRESSOR_PHASES[0]
    return {"aggressor_eye_mv": victim_eye(folder, "array_aggressor", phase)["eye_height_mv"]}


def supply_power(folder, name):
    log = folder / f"{name}.log"
    if not log.is_file():
        raise MeasureError(f"{log}: no such file")
    found = re.findall(r"^power_mw\s*=\s*(\S+)", log.read_text(errors="replace"), re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{log}: {len(found)} lines of power_mw, one expected")
    return {"power_mw": float(found[0])}


def peak_to_peak(time, outp, outn, start=DARK_START):
    window = time >= start
    if np.count_nonzero(window) < 2:
        raise MeasureError(f"the record holds fewer than two points after {start * 1e9:.4g} ns")
    difference = (outp - outn)[window]
    return {"dark_pp_mv": (difference.max() - difference.min()) * 1e3}


def window_average(time, values, start, stop):
    # trapezoids over the window, with its ends interpolated
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    return np.trapezoid(samples, points) / (stop - start)


def supply_average(time, current, stop=PD_STOP, window=PD_WINDOW):
    # i(vdd) is negative when the source delivers current
    return {"idd_ua": -window_average(time, current, stop - window, stop) * 1e6}


def share(with_aggressors, alone):
    if not alone > 0:
        raise MeasureError(f"the victim's eye alone is {alone:.4g} mV, not open")
    return 100 * with_aggressors / alone


# benches

def measure_eye(folder):
    figures = victim_eye(folder, "array_eye")
    figures.update(aggressor_eye(folder))
    return figures


def measure_alone(folder):
    return victim_eye(folder, "array_alone")


def measure_dark(folder):
    time, outp, outn = read(folder / "array_dark.dat", 3, until=stimulus.stop_time("eye"))
    return peak_to_peak(time, outp, outn)


def measure_pd(folder):
    time, current = read(folder / "array_pd.dat", 2, until=PD_STOP)
    return supply_average(time, current)


def crosstalk(folder):
    """Run array_eye and array_alone side by side, each in a folder of its own, and compare the victim's eyes."""
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            raise RunError(f"{name} is not set")
    head = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]]
    names = ("array_eye", "array_alone")
    decks = []
    for name in names:
        place = folder / name
        place.mkdir(exist_ok=True)
        (place / f"{name}.dat").unlink(missing_ok=True)
        decks.append(spice.prepare(BENCH / f"{name}.spice", place / f"{name}.sp", head=head))
    spice.simulate_all(decks, WORKERS)

    running = victim_eye(folder / "array_eye", "array_eye")["eye_height_mv"]
    alone = victim_eye(folder / "array_alone", "array_alone")["eye_height_mv"]
    figures = {
        "eye_running_mv": running,
        "eye_alone_mv": alone,
        "eye_share_pct": share(running, alone),
    }
    figures.update(aggressor_eye(folder / "array_eye"))
    figures.update(supply_power(folder / "array_eye", "array_eye"))
    return figures


BENCHES = {
    "eye": measure_eye,
    "alone": measure_alone,
    "dark": measure_dark,
    "pd": measure_pd,
    "crosstalk": crosstalk,
}


def main(argv):
    return measure.run_bench("array", BENCHES, argv, (WaveError, MeasureError, RunError))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
