"""Write doc/corners.rst from the logs of make corners.

Each corner's log is what signoff sim printed for every bench at that corner, ended by
the line 'exit status N'. The file commit in the same folder holds the commit and the
date of the run, which the page names.
"""

import re
import sys
import tomllib
from pathlib import Path

CONFIG = Path("bench/crossings.toml")

FIGURE = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+)(?P<mismatch> mismatch)?: (?P<figures>.+)$")
ROW = re.compile(
    r"^row (?P<name>\w+), (?P<status>[^:]+): (?P<value>\S+) ?(?P<unit>[^(]*?) ?"
    r"\((?P<limit>at (least|most) [^)]+)\) at (?P<where>.+)$")
PAIR = re.compile(r"(\w+)=([^,\s]+)(?:, |$)")
SPREAD = re.compile(r"(\w+)=(\S+)\.\.(\S+)\(sigma (\S+)\)(?:, |$)")
EXIT = re.compile(r"^exit status (\d+)$")
CLOSING = "Not a sign-off."

# figures beside the rows: label, bench, figure and, over mismatch, which statistic
EXTRA = [
    ("Loop gain T0 at 1 Hz", "stab", "gain_1hz", None),
    ("Phase margin, normal (deg)", "stab", "pm_normal", None),
    ("Phase margin, partial step (deg)", "stab", "pm_partial", None),
    ("Phase margin, deep step (deg)", "stab", "pm_bypassed", None),
    ("Dark offset with its sign, sigma of 30 (mV)", "offset", "offset_signed_mv", "sigma"),
    ("Lit offset magnitude, largest of 30 (mV)", "offset", "offset_lit_mv", "most"),
    ("ina held in power-down (V)", "pd", "ina_v", None),
]


class TableError(Exception):
    pass


def corners_of(config):
    data = tomllib.loads(config.read_text())
    found = {}
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        found.update(corners_of(Path(name)))
    for corner in data.get("corner", []):
        found[corner["name"]] = corner
    return found


def describe(corner):
    passives = {"high": "R and C high", "low": "R and C low"}.get(corner.get("res"), "R and C typical")
    return f"{corner['process']}, {corner['vdd']:.2f} V, {corner['temp']} °C, {passives}"


def read_log(path):
    figures, mismatch, rows, other = {}, {}, {}, []
    status = None
    for line in path.read_text().splitlines():
        line = line.strip()
        if not line or line.startswith(CLOSING):
            continue
        if match := EXIT.match(line):
            status = int(match[1])
        elif match := ROW.match(line):
            rows[match["name"]] = match.groupdict()
        elif match := FIGURE.match(line):
            if match["mismatch"]:
                mismatch[match["bench"]] = {name: {"least": least, "most": most, "sigma": sigma}
                                            for name, least, most, sigma in SPREAD.findall(match["figures"])}
            else:
                figures[match["bench"]] = dict(PAIR.findall(match["figures"]))
        else:
            other.append(line)
    if status is None:
        raise TableError(f"{path}: no exit status, the run did not finish")
    return {"status": status, "figures": figures, "mismatch": mismatch, "rows": rows, "other": other}


def extra_value(run, bench, figure, statistic):
    source = run["mismatch"] if statistic else run["figures"]
    value = source.get(bench, {}).get(figure)
    if value is None:
        return None
    return value[statistic] if statistic else value


def list_table(title, header, body):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + body:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def run_of(folder):
    lines = (folder / "commit").read_text().splitlines()
    if len(lines) != 2 or not all(lines):
        raise TableError(f"{folder / 'commit'} does not hold a commit and a date")
    return lines


def main(folder, page, *names):
    folder = Path(folder)
    known = corners_of(CONFIG)
    unknown = [name for name in names if name not in known]
    if not names or unknown:
        raise TableError(f"no corner named {', '.join(unknown) or 'at all'} in {CONFIG}")
    runs = {name: read_log(folder / f"{name}.log") for name in names}
    commit, day = run_of(folder)

    order = []
    for run in runs.values():
        order += [row for row in run["rows"] if row not in order]
    misses, failures, missed = [], [], set()

    body = []
    for row in order:
        limit = next(run["rows"][row]["limit"] for run in runs.values() if row in run["rows"])
        unit = next(run["rows"][row]["unit"] for run in runs.values() if row in run["rows"])
        cells = []
        for name, run in runs.items():
            item = run["rows"].get(row)
            if item is None:
                cells.append("no value")
                failures.append(f"{row} gave no value at {name}")
                continue
            met = item["status"].startswith("met")
            cells.append(item["value"] if met else f"**{item['value']}** ({item['status']})")
            if not met:
                missed.add(name)
                misses.append(f"{row} at {name}: {item['value']} {item['unit']} ({item['limit']}), "
                              f"{item['status']}, at {item['where']}")
        body.append([row, f"{limit} {unit}".strip()] + cells)

    extras = []
    for label, bench, figure, statistic in EXTRA:
        cells = []
        for name, run in runs.items():
            value = extra_value(run, bench, figure, statistic)
            if value is None:
                failures.append(f"{bench} gave no {figure} at {name}")
            cells.append(value or "no value")
        extras.append([label] + cells)

    for name, run in runs.items():
        if run["status"] != 0 and name not in missed:
            failures.append(f"signoff sim ended with status {run['status']} at {name}")
        failures += [f"unread output at {name}: {line}" for line in run["other"]]

    locked = [name for name in names if name in corners_of(Path("signoff/flume_rx.toml"))]
    text = [
        "Figures at the corners and crossings",
        "====================================",
        "",
        f".. generated by scripts/corners_table.py from the logs of make corners, {day}, "
        f"commit {commit}; do not edit",
        "",
        f"These figures come from make corners at commit {commit} on {day}. Every bench of "
        "the receiver ran with the drawn tia, gm and lpf extracted (capacitance only) and the other "
        "blocks schematic with estimated wire loads, at the locked corners "
        f"({', '.join(locked)}) and at the crossings of the specification's ranges that CI does not "
        "run. The offset figures are over 30 fixed-seed mismatch samples and every other figure "
        "is from the nominal circuit. A row printed in bold is missed at that corner.",
        "",
    ]
    text += list_table("Corners", ["Corner", "Conditions"],
                       [[name, describe(known[name])] for name in names])
    text += list_table("Rows, worst value", ["Row", "Limit"] + list(names), body)
    text += list_table("Loop and power-down figures", ["Figure"] + list(names), extras)
    text += ["Misses", "------", ""]
    text += [f"- {line}" for line in misses + failures] or ["None."]
    Path(page).write_text("\n".join(text) + "\n")

    for line in misses + failures:
        print(f"corners: {line}", file=sys.stderr)
    return 1 if misses or failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main(*sys.argv[1:]))
    except (TableError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"corners_table: {error}", file=sys.stderr)
        sys.exit(1)
