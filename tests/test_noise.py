import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from flume_rx import noise
from flume_rx.noise import NoiseError

CASE = Path(__file__).parent / "cases" / "noise_run"

# the case's groups in uA, from 1e4 ohm and hand-picked device noise
SPLIT = {
    "tia_input": 0.05,
    "tia_tail": 0.12,
    "gm": 0.05,
    "ma_pair": 0.02,
    "ma_tail": 0.001,
    "buf": 0.005,
    "buf_sink": 0.004,
    "bias": 0.03,
    "poly": 0.01,
    "rest": 0.013,
}
TOTAL = math.sqrt(sum(value ** 2 for value in SPLIT.values()))
TRANSISTORS = math.sqrt(TOTAL ** 2 - SPLIT["poly"] ** 2)


def write_raw(folder):
    rows = [line.split() for line in (CASE / "noise_split.txt").read_text().splitlines()
            if line and not line.startswith("#")]
    lines = ["Title: * noise split case", "Date: none", "Command: ngspice-45", "Plotname: Integrated Noise",
             "Flags: real", f"No. Variables: {len(rows)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind, _) in enumerate(rows)]
    lines += ["Values:"] + [(" 0" if index == 0 else "") + "\t" + value for index, (_, _, value) in enumerate(rows)]
    (folder / "noise_split.raw").write_text("\n".join(lines) + "\n")


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder, ignore=shutil.ignore_patterns("noise_split.txt"))
    write_raw(folder)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_known_split(run):
    figures = noise.measure(run)
    for group, value in SPLIT.items():
        assert figures[f"in_rms_{group}_ua"] == pytest.approx(value, rel=1e-9), group
    assert figures["in_rms_transistors_ua"] == pytest.approx(TRANSISTORS, rel=1e-9)
    assert figures["in_rms_groups_ua"] == pytest.approx(TOTAL, rel=1e-9)


def test_groups_follow_terminals_not_names(run):
    # swap the names of the tia's input and tail, so that X0 is now gated by nb
    edit(run / "cells.spice", "X0 outa vbcg", "XT outa vbcg")
    edit(run / "cells.spice", "X1 ina nb", "X0 ina nb")
    edit(run / "cells.spice", "XT outa vbcg", "X1 outa vbcg")
    figures = noise.measure(run)
    assert figures["in_rms_tia_input_ua"] == pytest.approx(math.hypot(0.12, 0.04), rel=1e-9)
    assert figures["in_rms_tia_tail_ua"] == pytest.approx(0.03, rel=1e-9)
    assert figures["in_rms_groups_ua"] == pytest.approx(TOTAL, rel=1e-9)


def test_poly_is_the_kit_resistors(run):
    # the tia's load becomes a transistor, so its noise leaves the poly group
    edit(run / "cells.spice", "X2 outa vdd vss sky130_fd_pr__res_high_po_5p73 l=32.8",
         "X2 outa vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1")
    figures = noise.measure(run)
    assert figures["in_rms_poly_ua"] == pytest.approx(0.008, rel=1e-9)
    assert figures["in_rms_rest_ua"] == pytest.approx(math.hypot(0.013, 0.006), rel=1e-9)
    assert figures["in_rms_transistors_ua"] == pytest.approx(math.hypot(TRANSISTORS, 0.006), rel=1e-9)


def test_split_must_close(run):
    edit(run / "noise_split.raw", "1.449517160988444e-01", "1.420000000000000e-01")
    with pytest.raises(NoiseError, match="apart"):
        noise.measure(run)


def test_split_within_one_percent(run):
    edit(run / "noise_split.raw", "1.449517160988444e-01", "1.440000000000000e-01")
    assert noise.measure(run)["in_rms_groups_ua"] == pytest.approx(TOTAL, rel=1e-9)


@pytest.mark.parametrize("name", ["noise_split.raw", "cells.spice", "run.sp"])
def test_missing_file(run, name):
    (run / name).unlink()
    with pytest.raises(NoiseError, match="no such file"):
        noise.measure(run)


@pytest.mark.parametrize("old, new, message", [
    ("\t4.000000000000000e-04\n", "\tfour\n", "garbled"),
    ("\t4.000000000000000e-04\n", "\tnan\n", "garbled"),
    ("No. Variables: 27", "No. Variables: 28", "cut short"),
    ("Flags: real", "Flags: complex", "one real point"),
    ("\t5\tv(", "\t7\tv(", "garbled"),
    ("i(inoise_total)", "v(onoise_total)", "repeats"),
])
def test_garbled_plot(run, old, new, message):
    edit(run / "noise_split.raw", old, new)
    with pytest.raises(NoiseError, match=message):
        noise.measure(run)


def test_plot_cut_short(run):
    path = run / "noise_split.raw"
    path.write_text("\n".join(path.read_text().splitlines()[:-4]) + "\n")
    with pytest.raises(NoiseError, match="cut short"):
        noise.measure(run)


def test_no_summary(run):
    rows = [("v(onoise_total)", "1.5e-03"), ("in_rms_ua", "1.5e-01"), ("zt_10meg", "1.0e+04")]
    lines = ["Title: no summary", "Plotname: Integrated Noise", "Flags: real",
             f"No. Variables: {len(rows)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, (name, _) in enumerate(rows)]
    lines += ["Values:"] + [(" 0" if index == 0 else "") + "\t" + value
                            for index, (_, value) in enumerate(rows)]
    (run / "noise_split.raw").write_text("\n".join(lines) + "\n")
    with pytest.raises(NoiseError, match="pts_per_summary"):
        noise.measure(run)


@pytest.mark.parametrize("name, old, new, message", [
    ("noise_split.raw", "v(onoise_total_rbias)", "v(onoise_total_rbiss)", "no device total"),
    ("cells.spice", "X4 inb vbcg outb vss", "X9 inb vbcg outb vss", "no instance x4 in subcircuit tia"),
    ("run.sp", "xdut vdd", "xcore vdd", "no instance xdut"),
], ids=["generator without device", "unknown tia device", "no dut"])
def test_broken_run(run, name, old, new, message):
    edit(run / name, old, new)
    with pytest.raises(NoiseError, match=message):
        noise.measure(run)


def test_command_line(run):
    command = [sys.executable, "-m", "flume_rx.measure", "noise", str(run)]
    result = subprocess.run(command, capture_output=True, text=True, check=True)
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["in_rms_tia_tail_ua"]) == pytest.approx(0.12, rel=1e-5)
    assert float(printed["in_rms_poly_ua"]) == pytest.approx(0.01, rel=1e-5)
    assert float(printed["in_rms_transistors_ua"]) == pytest.approx(TRANSISTORS, rel=1e-5)
    assert float(printed["in_rms_groups_ua"]) == pytest.approx(TOTAL, rel=1e-5)

    edit(run / "noise_split.raw", "\t4.000000000000000e-04\n", "\tfour\n")
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 1
    assert "garbled" in result.stderr
    assert result.stdout == ""
