"""Eye diagram of an eye bench record, folded over two bit times at the measured delay."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from flume_rx import measure, stimulus
from flume_rx.waves import read


def main(record, picture):
    time, outp, outn = read(Path(record), 3, until=stimulus.stop_time("eye"))
    figures = measure.eye(time, outp, outn, stimulus.pattern("eye"))
    delay = figures["delay_ns"] * 1e-9
    difference = (outp - outn) * 1e3

    # fold two bit times, centred on the sampling instant
    window = time >= measure.EYE_START
    phase = (time[window] - stimulus.FIRST_BIT - delay + stimulus.BIT_TIME) % (2 * stimulus.BIT_TIME)
    order = np.argsort(time[window])
    figure, axes = plt.subplots(figsize=(5, 3.5), dpi=100)
    breaks = np.where(np.diff(phase[order]) < 0)[0] + 1
    for piece in np.split(order, breaks):
        axes.plot(phase[piece] * 1e9, difference[window][piece], color="tab:blue", linewidth=0.4, alpha=0.5)
    axes.axvline(stimulus.BIT_TIME * 1e9, color="grey", linewidth=0.6, linestyle=":")
    axes.set_xlabel("time in two bit periods (ns)")
    axes.set_ylabel("outp - outn (mV)")
    axes.set_title(f"PRBS7 at 400 Mb/s, eye height {figures['eye_height_mv']:.0f} mV")
    figure.tight_layout()
    figure.savefig(picture)


if __name__ == "__main__":
    main(*sys.argv[1:3])
