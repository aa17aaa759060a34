import os
import sys
from pathlib import Path

from . import measure, spice, stimulus
from .measure import MeasureError
from .spice import RunError
from .waves import WaveError, read

ROOT = Path(__file__).resolve().parent.parent
AC_DECK = ROOT / "bench" / "ac.spice"
RELEASE_DECK = ROOT / "bench" / "release.spice"

STOP = 500e-6
MAX_STEP = 10e-9


class ReleaseError(Exception):
    pass


def setting(name, default):
    """A corner parameter given with --at, such as release_stop for a short run."""
    text = os.environ.get(f"SIGNOFF_{name.upper()}", "")
    if not text:
        return default
    try:
        value = float(text)
    except ValueError:
        raise ReleaseError(f"SIGNOFF_{name.upper()} is not a number: {text!r}") from None
    if not value > 0:
        raise ReleaseError(f"SIGNOFF_{name.upper()} must be positive, not {value:g}")
    return value


def bench():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            raise ReleaseError(f"{name} is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise ReleaseError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}") from None
    stop = setting("release_stop", STOP)
    max_step = setting("release_max_step", MAX_STEP)

    # the ac sweep and the long transient side by side, each in its own folder
    head = (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    (folder / "ac").mkdir(exist_ok=True)
    (folder / "tran").mkdir(exist_ok=True)
    decks = [
        spice.prepare(AC_DECK, folder / "ac" / "ac.sp", head=head),
        spice.prepare(RELEASE_DECK, folder / "tran" / "release.sp",
                      {"stop": f"{stop:.6e}", "max_step": f"{max_step:.6e}"}),
    ]
    seconds = spice.simulate_all(decks, 2)

    frequency, zt = read(folder / "ac" / "ac.dat", 2)
    eye_amplitude = measure.midband(frequency, zt) * stimulus.CURRENT_ONE
    record = read(folder / "tran" / "release.dat", 7)
    figures = measure.release(record, eye_amplitude, vdd, stop)
    figures["stop_us"] = stop * 1e6
    figures["run_ac_s"], figures["run_release_s"] = seconds
    return figures


def main(argv):
    if argv:
        print("usage: python3 -m flume_rx.release, under signoff", file=sys.stderr)
        return 2
    try:
        figures = bench()
    except (ReleaseError, RunError, WaveError, MeasureError) as error:
        print(f"release: {error}", file=sys.stderr)
        return 1
    return measure.print_figures("release", figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
