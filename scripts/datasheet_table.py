"""Write the datasheet's electrical characteristics from the logs of a sign-off run."""

import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "flume_rx.limits.toml"
TYPICAL = "tt"
CORE = ("tia", "gm", "lpf")

# the logs that hold each bench's figures
BENCHES = {
    "ac": ("run.log", "post.log"),
    "eye": ("run.log", "post.log"),
    "cid": ("run.log", "post.log"),
    "offset": ("run.log",),
    "stab": ("run.log",),
    "noise": ("run.log",),
    "pd": ("run.log",),
    "psrr": ("run.log", "post.log"),
    "wakeup": ("command.log",),
    "wakeup_mismatch": ("command.log",),
    "model": ("command.log",),
}
OPTIONAL = {"model"}

NAMED = re.compile(r"^\s*[A-Za-z_]\w*\s*=")
FIGURE = re.compile(r"^\s*(?P<name>[A-Za-z_]\w*)\s*=\s*(?P<value>\S+)(?:\s+\w+=\s*\S+)*\s*$")
TITLE = re.compile(r"^Circuit: \* run at (?P<process>\w+), (?P<vdd>[\d.]+) v, (?P<temp>-?[\d.]+) c"
                   r"(?:, res (?P<res>\w+), cap (?P<cap>\w+))?\s*$")
SAMPLE = re.compile(r"^(?P<corner>\w+?)_sample_(?P<index>\d+)$")


class TableError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    bench: str
    figure: str
    parameter: str
    condition: str
    unit: str
    statistic: str = None
    scale: float = 1.0
    optional: bool = False


ROWS = [
    # gain and bandwidth
    Row("ac", "zt_dbohm", "Differential transimpedance", "10 MHz", "dBohm"),
    Row("ac", "f_high_mhz", "Upper -3 dB frequency", "against 10 MHz", "MHz"),
    Row("ac", "f_low_khz", "Lower -3 dB frequency", "against 10 MHz", "kHz"),

    # data
    Row("eye", "eye_height_mv", "Vertical eye opening", "PRBS7 at 400 Mb/s, 0 to 30 uA, best phase", "mV"),
    Row("eye", "power_mw", "Active power", "PRBS7 at 400 Mb/s, from vdd", "mW"),
    Row("cid", "shift_pct", "Baseline shift after 100 identical digits",
        "worse of ones and zeros, share of eye amplitude", "%"),
    Row("cid", "bit_errors", "Bit errors", "PRBS7 with runs of 100 ones and 100 zeros, sliced at 0 V", ""),

    # offset
    Row("offset", "offset_mv", "Dark output offset, largest magnitude", "photodiode dark, {samples} samples",
        "mV", "worst"),
    Row("offset", "offset_signed_mv", "Dark output offset, mean", "photodiode dark, {samples} samples",
        "mV", "mean"),
    Row("offset", "offset_signed_mv", "Dark output offset, 3σ", "photodiode dark, {samples} samples",
        "mV", "3sigma"),
    Row("offset", "offset_lit_mv", "Lit output offset, largest magnitude", "15 uA, {samples} samples",
        "mV", "worst"),

    # cancellation loop
    Row("stab", "gain_1hz", "Cancellation loop gain T0", "1 Hz, loop broken at the gm input", ""),
    Row("stab", "phase_margin_deg", "Cancellation loop phase margin", "worse of normal and bypassed", "deg"),
    Row("stab", "pm_normal", "Phase margin, normal", "fast and partial low", "deg"),
    Row("stab", "pm_partial", "Phase margin, partial bypass", "partial high", "deg"),
    Row("stab", "pm_bypassed", "Phase margin, fast bypass", "fast and partial high", "deg"),
    Row("stab", "unity_normal", "Loop unity-gain frequency, normal", "fast and partial low", "kHz",
        scale=1e-3),
    Row("stab", "unity_partial", "Loop unity-gain frequency, partial bypass", "partial high", "kHz",
        scale=1e-3),
    Row("stab", "unity_bypassed", "Loop unity-gain frequency, fast bypass", "fast and partial high", "kHz",
        scale=1e-3),

    # supply and noise
    Row("psrr", "psrr_ua_per_v", "Supply rejection, input-referred", "10 kHz to 400 MHz, 15 uA, per volt of vdd",
        "uA/V"),
    Row("noise", "in_rms_ua", "Input-referred noise", "10 kHz to 400 MHz, .noise", "uA rms"),
    Row("noise", "in_rms_transistors_ua", "Input-referred noise of the transistors", "10 kHz to 400 MHz, .noise",
        "uA rms"),
    Row("noise", "in_rms_poly_ua", "Input-referred noise of the poly resistors", "10 kHz to 400 MHz, .noise",
        "uA rms"),
    Row("noise", "onoise_total", "Output noise", "10 kHz to 400 MHz, .noise", "mV rms", scale=1e3),

    # power-down
    Row("pd", "idd_ua", "Power-down supply current", "pd high, bench reference excluded", "uA"),
    Row("pd", "ina_v", "ina in power-down", "pd high", "V"),
    Row("pd", "inb_v", "inb in power-down", "pd high", "V"),
    Row("pd", "outp_v", "outp in power-down", "pd high", "V"),

    # wake-up
    Row("wakeup", "wake_ns", "Wake-up time", "PRBS7 applied, worst of three releases", "ns"),
    Row("wakeup", "wake_nominal_ns", "Wake-up time, nominal release", "pd falls at 200 ns", "ns"),
    Row("wakeup", "wake_high_ns", "Wake-up time, high running average",
        "bypass ends where the PRBS7 average is highest", "ns"),
    Row("wakeup", "wake_low_ns", "Wake-up time, low running average",
        "bypass ends where the PRBS7 average is lowest", "ns"),
    Row("wakeup_mismatch", "wake_ns", "Wake-up time over mismatch",
        "nominal release, {samples} samples, each against its own reference", "ns", "worst"),

    # model
    Row("model", "eye_error_pct", "Model eye height error", "against the transistor eye, no noise", "%"),
    Row("model", "compression_pct", "Output compression", "DC sweep 0 to 30 uA, worse end", "%"),
    Row("model", "loop_gain", "Model loop gain T0", "DC", ""),
    Row("model", "zt_dbohm", "Model transimpedance", "10 MHz", "dBohm"),
    Row("model", "f_high_mhz", "Model upper -3 dB frequency", "against 10 MHz", "MHz"),
    Row("model", "f_low_khz", "Model lower -3 dB frequency", "against 10 MHz", "kHz"),
    Row("model", "in_rms_ua", "Model input-referred noise", "10 kHz to 400 MHz", "uA rms"),
    Row("model", "prbs7_eye_mv", "Model eye opening with noise", "10^6 bits of PRBS7", "mV", optional=True),
    Row("model", "prbs7_errors", "Model bit errors", "10^6 bits of PRBS7", "", optional=True),
    Row("model", "runs_eye_mv", "Model eye opening with noise, long runs",
        "10^6 bits of PRBS7 with runs of 100", "mV", optional=True),
    Row("model", "runs_errors", "Model bit errors, long runs", "10^6 bits of PRBS7 with runs of 100", "",
        optional=True),
]


# logs

def read_figures(path):
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    figures = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not NAMED.match(line):
            continue
        match = FIGURE.match(line)
        if match is None:
            raise TableError(f"{path}:{number}: unparsed figure line: {line.strip()!r}")
        try:
            value = float(match["value"])
        except ValueError:
            raise TableError(f"{path}:{number}: not a number: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise TableError(f"{path}:{number}: value is not finite: {line.strip()!r}")
        figures.setdefault(match["name"], []).append(value)
    return figures


def read_conditions(path):
    found = [match for line in path.read_text(errors="replace").splitlines()
             if (match := TITLE.match(line.strip()))]
    if not found:
        return None
    match = found[0]
    if match["res"] == match["cap"]:
        passives = f"R and C {match['res'] or 'typical'}"
    else:
        passives = f"R {match['res']}, C {match['cap']}"
    return (match["process"], float(match["vdd"]), float(match["temp"]), passives)


def read_bench(folder, bench):
    """Figures of every run of a bench, by corner, one dict for each run or mismatch sample."""
    runs, conditions = {}, {}
    folders = sorted(path for path in folder.iterdir() if path.is_dir())
    if not folders:
        raise TableError(f"{folder}: no runs")
    for path in folders:
        match = SAMPLE.match(path.name)
        corner = match["corner"] if match else path.name
        figures = {}
        for log in BENCHES[bench]:
            for name, values in read_figures(path / log).items():
                if name in figures or len(values) > 1:
                    raise TableError(f"{path}: {name} is printed more than once")
                figures[name] = values[0]
            if log == "run.log" and (found := read_conditions(path / log)):
                if conditions.setdefault(corner, found) != found:
                    raise TableError(f"{path}: runs at {corner} were made at different conditions")
        runs.setdefault(corner, []).append((path, bool(match), figures))

    for corner, items in runs.items():
        if len({sampled for _, sampled, _ in items}) > 1:
            raise TableError(f"{folder}: {corner} holds both a nominal run and mismatch samples")
    return runs, conditions


def core_source(run):
    kinds = []
    for cell in CORE:
        if (run / "netlists" / f"{cell}.spice").is_file():
            kinds.append("extracted")
        elif (run / "netlists" / f"{cell}.schematic.spice").is_file():
            kinds.append("schematic")
        else:
            raise TableError(f"{run / 'netlists'}: no netlist of {cell}")
    if len(set(kinds)) > 1:
        raise TableError(f"{run / 'netlists'}: only some of {', '.join(CORE)} are extracted")
    return kinds[0]


# statistics

def value_at(row, items):
    if row.statistic is None:
        if len(items) > 1 or items[0][1]:
            raise TableError(f"{row.bench}.{row.figure} is a nominal figure, but the runs are mismatch samples")
    values = []
    for path, _, figures in items:
        if row.figure not in figures:
            raise TableError(f"{path}: no {row.figure} in {', '.join(BENCHES[row.bench])}")
        values.append(figures[row.figure])
    values = np.array(values)
    if row.statistic is None:
        value = values[0]
    elif row.statistic == "worst":
        value = np.abs(values).max()
    elif row.statistic == "mean":
        value = values.mean()
    elif row.statistic == "3sigma":
        if values.size < 2:
            raise TableError(f"{row.bench}.{row.figure}: one sample gives no sigma")
        value = 3 * values.std(ddof=1)
    else:
        raise TableError(f"unknown statistic {row.statistic}")
    return float(value) * row.scale


def gather(run):
    spec = run / "spec"
    if not spec.is_dir():
        raise TableError(f"{spec}: no such folder")
    benches, conditions = {}, {}
    for bench in BENCHES:
        folder = spec / bench
        if not folder.is_dir():
            if bench in OPTIONAL:
                continue
            raise TableError(f"{folder}: no such folder")
        benches[bench], found = read_bench(folder, bench)
        for corner, item in found.items():
            if conditions.setdefault(corner, item) != item:
                raise TableError(f"{corner} has different conditions in {bench}")

    table = []
    for row in ROWS:
        if row.bench not in benches:
            continue
        runs = benches[row.bench]
        if row.optional and not any(row.figure in figures for items in runs.values() for _, _, figures in items):
            continue
        values = {corner: value_at(row, items) for corner, items in runs.items()}
        counts = sorted({len(items) for items in runs.values()})
        samples = " to ".join(str(count) for count in counts)
        table.append((row, row.condition.format(samples=samples), values))

    missing = [corner for runs in benches.values() for corner in runs if corner not in conditions]
    if missing:
        raise TableError(f"no run.log names the conditions of {missing[0]}")
    return table, conditions, sorted(benches)


# limits

def limits():
    data = tomllib.loads(LIMITS.read_text())
    corners = [corner["name"] for corner in data.get("corner", [])]
    found = {}
    for spec in data.get("spec", []):
        if spec.get("statistic") is not None:
            continue
        bench, _, figure = spec["figure"].partition(".")
        if "min" in spec and "max" in spec:
            text = f"{spec['min']} to {spec['max']}"
        elif "min" in spec:
            text = f"at least {spec['min']}"
        else:
            text = f"at most {spec['max']}"
        fewer = [corner for corner in spec.get("corners", corners) if corner in corners] != corners
        if fewer:
            text += f" at {', '.join(spec['corners'])}"
        if spec.get("stretch"):
            text += " (stretch)"

        # a row held at every corner says more than one held at tt alone
        if (bench, figure) not in found or not fewer:
            found[(bench, figure)] = text
    return found, corners


def limit_of(row, known):
    if row.statistic not in (None, "worst"):
        return ""
    return known.get((row.bench, row.figure), "")


# text

def number(value):
    if value == 0:
        return "0"
    if float(value).is_integer() and abs(value) < 1e6:
        return str(int(value))
    places = max(0, 3 - math.floor(math.log10(abs(value))))
    return f"{value:.{places}f}"


def words(items):
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


def list_table(title, header, body, widths=None):
    lines = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header] + body:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}".rstrip() for cell in row[1:]]
    return lines + [""]


def extremes(values, order):
    present = [corner for corner in order if corner in values]
    if len(present) == 1 and present[0] == TYPICAL:
        return "", number(values[TYPICAL]), ""
    least = min(present, key=lambda corner: values[corner])
    most = max(present, key=lambda corner: values[corner])
    typical = number(values[TYPICAL]) if TYPICAL in values else ""
    if len(present) > 1 and values[least] == values[most]:
        return number(values[least]), typical, number(values[most])
    return f"{number(values[least])} ({least})", typical, f"{number(values[most])} ({most})"


def page(run, name, table, conditions, benches):
    known, locked = limits()
    order = [corner for corner in locked if corner in conditions]
    order += sorted(corner for corner in conditions if corner not in order)
    source = core_source(run)

    partial = []
    for bench in benches:
        ran = {corner for row, _, values in table if row.bench == bench for corner in values}
        if ran and len(ran) < len(order):
            partial.append(f"{bench} at {words([corner for corner in order if corner in ran])}")

    if source == "extracted":
        how = ("Every bench of the receiver simulated tia, gm and lpf extracted from their layout "
               "(capacitance only), with bias, ma and buf schematic and estimated wire loads between "
               "the blocks, and its figures are marked extracted.")
    else:
        how = ("Every bench of the receiver simulated the schematic netlists with estimated wire loads, "
               "and its figures are marked schematic.")
    model = ("Figures marked model come from the model bench at the same corners."
             if "model" in benches else "The run holds no model bench, so no figure comes from the model.")
    logic = (" The sequencer's bench and flow figures are not electrical characteristics and are left out."
             if any((run / "spec" / bench).is_dir() for bench in ("seq_tb", "seq_flow")) else "")
    text = [
        f".. generated by scripts/datasheet_table.py from the sign-off run {name} ({run}); do not edit",
        "",
        f"These figures were read from the logs of the sign-off run {name}. {how} The typical value "
        f"is the one at {TYPICAL}, and the minimum and maximum are taken over the corners at which a bench ran, "
        "with the corner in parentheses. Offsets are statistics over the fixed-seed mismatch samples at each "
        "corner. " + (f"Some benches ran at fewer corners ({words(partial)}) and give figures there only. "
                      if partial else "") +
        f"{model}{logic} The limit column holds the specification's limits, and a row without one has no "
        "limit in the specification.",
        "",
    ]

    text += list_table("Corners", ["Corner", "Process", "Supply (V)", "Temperature (°C)", "Passives"],
                       [[corner, process, f"{vdd:.2f}", number(temp), passives]
                        for corner in order for process, vdd, temp, passives in [conditions[corner]]])

    body = []
    for row, condition, values in table:
        least, typical, most = extremes(values, order)
        mark = "model" if row.bench == "model" else source
        body.append([row.parameter, condition, least, typical, most, row.unit, limit_of(row, known), mark])
    text += list_table("Characteristics",
                       ["Parameter", "Condition", "Minimum", "Typical", "Maximum", "Unit", "Limit", "Source"],
                       body, widths=[22, 26, 12, 8, 12, 7, 10, 8])

    # one level below the section of the page that includes this file
    text += ["Figures at each corner", "~~~~~~~~~~~~~~~~~~~~~~", ""]
    body = [[row.parameter, row.unit] + [number(values[corner]) if corner in values else "" for corner in order]
            for row, _, values in table]
    text += list_table("Every figure by corner", ["Parameter", "Unit"] + order, body)
    return "\n".join(text), order


def main(run, out, name):
    run = Path(run)
    if not run.is_dir():
        raise TableError(f"{run}: no such folder")
    table, conditions, benches = gather(run)
    text, order = page(run, name, table, conditions, benches)
    Path(out).write_text(text)
    print(f"datasheet_table: {len(table)} rows at {', '.join(order)} into {out}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print("usage: python3 scripts/datasheet_table.py RUN_FOLDER OUT_FILE 'RUN NAME'", file=sys.stderr)
        sys.exit(2)
    try:
        main(*sys.argv[1:])
    except (TableError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        sys.exit(1)
