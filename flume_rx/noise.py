import math
import re
from pathlib import Path

DUT = "xdut"
TOLERANCE = 0.01

GROUPS = ("tia_input", "tia_tail", "gm", "ma_pair", "ma_tail", "buf", "buf_sink",
          "bias", "poly", "rest")

# ngspice names a generator after its device, with a dot for a MOS and an underscore for a resistor
GENERATORS = {
    ".": {"rd", "rs", "rg", "rbps", "rbpd", "rbpb", "rbsb", "rbdb", "id", "1overf", "igs", "igd", "igb"},
    "_": {"thermal", "1overf"},
}


class NoiseError(Exception):
    pass


# integrated noise

def read_raw(path):
    """Read a one-point plot that ngspice wrote with filetype=ascii."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()

    header = {}
    for start, line in enumerate(lines):
        if line.strip() == "Variables:":
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    else:
        raise NoiseError(f"{path}: no Variables line")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise NoiseError(f"{path}: no count of variables and points") from None
    if points != 1 or header.get("Flags") != "real":
        raise NoiseError(f"{path}: expected one real point, found {points} ({header.get('Flags')})")

    body = lines[start + 1:]
    if len(body) < 2 * count + 1 or body[count].strip() != "Values:":
        raise NoiseError(f"{path}: {count} variables announced, the file is cut short")

    names = []
    for index, line in enumerate(body[:count]):
        fields = line.split()
        if len(fields) != 3 or fields[0] != str(index):
            raise NoiseError(f"{path}: variable {index} is garbled: {line.strip()!r}")
        match = re.fullmatch(r"[vi]\((.+)\)", fields[1])
        names.append(match.group(1) if match else fields[1])

    values = []
    for index, line in enumerate(body[count + 1:2 * count + 1]):
        fields = line.split()
        if index == 0 and len(fields) == 2 and fields[0] == "0":
            fields = fields[1:]
        try:
            value = float(fields[0]) if len(fields) == 1 else None
        except ValueError:
            value = None
        if value is None or not math.isfinite(value):
            raise NoiseError(f"{path}: value of {names[index]} is garbled: {line.strip()!r}")
        values.append(value)

    plot = dict(zip(names, values))
    if len(plot) != count:
        raise NoiseError(f"{path}: a variable name repeats")
    return plot


def device_totals(plot):
    """Integrated output noise of each device, without its generators."""
    entries = {name[len("onoise_total"):]: value for name, value in plot.items()
               if name.startswith("onoise_total") and name != "onoise_total"}
    totals = {}
    for entry, value in entries.items():
        separator = entry[0]
        if separator not in GENERATORS:
            raise NoiseError(f"noise entry onoise_total{entry} is not named after a device")
        parent, _, suffix = entry[1:].rpartition(separator)
        if suffix in GENERATORS[separator] and parent:
            if separator + parent not in entries:
                raise NoiseError(f"generator onoise_total{entry} has no device total")
            continue
        totals[entry[1:]] = value
    if not totals:
        raise NoiseError("no noise of any device (was pts_per_summary given?)")
    return totals


# netlist

def logical_lines(path):
    lines = []
    for line in Path(path).read_text(errors="replace").splitlines():
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_netlist(*paths):
    """Subcircuit instances of the run's netlist by subcircuit, and the top level's under None."""
    cells = {None: {}}
    for path in paths:
        if not Path(path).is_file():
            raise NoiseError(f"{path}: no such file")
        current = cells[None]
        control = False
        for line in logical_lines(path):
            words = line.lower().split()
            if words[0] == ".control":
                control = True
            elif words[0] == ".endc":
                control = False
            elif control:
                continue
            elif words[0] == ".subckt":
                if len(words) < 2 or words[1] in cells:
                    raise NoiseError(f"{path}: subcircuit line garbled or repeated: {line!r}")
                current = cells[words[1]] = {}
            elif words[0] == ".ends":
                current = cells[None]
            elif words[0].startswith("x"):
                positional = [word for word in words if "=" not in word]
                if len(positional) < 3:
                    raise NoiseError(f"{path}: instance line garbled: {line!r}")
                current[words[0]] = (positional[1:-1], positional[-1])
    return cells


# groups

def kind(model):
    if re.search(r"[np]fet", model):
        return "fet"
    if "res_" in model:
        return "res"
    return "other"


def block_group(cell, nodes, model):
    """Group of one device of a core block, from its terminals and model alone.

    tia and gm are extracted and renumbered, so no rule may read an instance name.
    """
    device = kind(model)
    gate = nodes[1] if device == "fet" and len(nodes) == 4 else None
    if cell == "tia":
        if gate == "vbcg":
            return "tia_input"
        if gate == "nb":
            return "tia_tail"
        return "poly" if device == "res" else "rest"
    if cell == "gm":
        return "gm"
    if cell == "ma":
        if device == "res":
            return "poly"
        return "ma_tail" if gate == "nb" else "ma_pair"
    if cell == "buf":
        return "buf_sink" if gate == "nb" else "buf"
    if cell == "bias":
        return "bias"
    if cell == "lpf":
        return "poly" if device == "res" else "rest"
    return "rest"


def classify(totals, cells):
    """Group of every noisy device: the core's by block, and the rest at the top."""
    top = cells[None]
    if DUT not in top:
        raise NoiseError(f"no instance {DUT} at the top level")
    core = cells.get(top[DUT][1])
    if core is None:
        raise NoiseError(f"no subcircuit {top[DUT][1]} for {DUT}")

    groups = {}
    for name in totals:
        path = name[2:].split(".") if re.match(r"[a-z]\.", name) else [name]
        if path[0] != DUT:
            groups[name] = "rest"
            continue
        if len(path) < 3 or path[1] not in core:
            groups[name] = "rest"
            continue
        cell = core[path[1]][1]
        if cell not in cells:
            raise NoiseError(f"{name}: no subcircuit {cell} in the run's netlist")
        if path[2] not in cells[cell]:
            raise NoiseError(f"{name}: no instance {path[2]} in subcircuit {cell}")
        groups[name] = block_group(cell, *cells[cell][path[2]])
    return groups


def split(plot, cells):
    """Each group's input-referred rms noise in uA, and their sum in quadrature."""
    for name in ("zt_10meg", "in_rms_ua", "onoise_total"):
        if name not in plot:
            raise NoiseError(f"no {name} in the noise plot")
    transimpedance = plot["zt_10meg"]
    if not transimpedance > 0:
        raise NoiseError(f"zt_10meg is {transimpedance}, not positive")

    totals = device_totals(plot)
    groups = classify(totals, cells)
    power = dict.fromkeys(GROUPS, 0.0)
    for name, value in totals.items():
        power[groups[name]] += value ** 2

    def rms(*groups):
        return math.sqrt(sum(power[group] for group in groups)) / transimpedance * 1e6

    figures = {"in_rms_transistors_ua": rms(*(group for group in GROUPS if group != "poly"))}
    figures.update({f"in_rms_{group}_ua": rms(group) for group in GROUPS})
    figures["in_rms_groups_ua"] = rms(*GROUPS)
    return figures


def measure(folder):
    folder = Path(folder)
    plot = read_raw(folder / "noise_split.raw")
    figures = split(plot, read_netlist(folder / "cells.spice", folder / "run.sp"))
    total = plot["in_rms_ua"]
    if not total > 0:
        raise NoiseError(f"in_rms_ua is {total}, not positive")
    if abs(figures["in_rms_groups_ua"] - total) > TOLERANCE * total:
        raise NoiseError(f"groups add to {figures['in_rms_groups_ua']:.6g} uA in quadrature, "
                         f"in_rms_ua is {total:.6g} uA, more than {TOLERANCE:.0%} apart")
    return figures
