import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "signoff_run"
sys.path.insert(0, str(ROOT / "scripts"))

import tables  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"
LOCKED = ("tt", "ss_cold", "ss_hot", "ff_hot")


def run_tables(*arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "tables.py"), *map(str, arguments)], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=120)


def list_tables(text):
    found, rows = {}, None
    for line in text.splitlines():
        if line.startswith(".. list-table::"):
            rows = found[line.split("::", 1)[1].strip()] = []
        elif rows is not None and line.startswith("   * - "):
            rows.append([line[7:]])
        elif rows is not None and line.startswith("     -"):
            rows[-1].append(line[7:])
    return found


def write_run(folder, csv_text, logs=()):
    spec = folder / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text(csv_text)
    for path, text in logs:
        (spec / path).parent.mkdir(parents=True, exist_ok=True)
        (spec / path).write_text(text)
    return folder


def datasheet(run, tmp_path):
    page = tmp_path / "characteristics.rst"
    assert tables.main(["datasheet", str(run), str(page), "test run"]) == 0
    return page.read_text()


# characteristics

def test_case_characteristics(tmp_path):
    found = list_tables(datasheet(CASE, tmp_path))
    assert found["ac bench"][1] == ["Differential transimpedance, midband", "nominal", "79.07 (ff_hot)", "83.42",
                                    "83.42 (tt)", "dBohm", "at least 66", "schematic"]
    assert found["offset bench"][1] == [
        "Residual differential output offset before trim, every mismatch sample", "2 mismatch samples a corner",
        "0.3226 (tt sample 2)", "", "0.8879 (tt sample 1)", "mV", "at most 5", "schematic"]
    assert found["offset bench"][2][1:5] == ["3sigma of 2 samples", "-0.5940 (tt)", "", "1.805 (tt)"]
    assert found["pd bench"][1][2:7] == ["0.2423 (tt)", "0.2423", "2.253 (ff_hot)", "uA", "at most 5 (stretch)"]


@pytest.mark.parametrize("first, second", [("1.5", "2.25"), ("2.25", "1.5")])
def test_least_and_greatest_in_both_orders(tmp_path, first, second):
    run = write_run(tmp_path / "run", HEADER + f"bandwidth,tt,{first},MHz,layout\nbandwidth,ss_hot,{second},MHz,layout\n")
    row = list_tables(datasheet(run, tmp_path))["ac bench"][1]
    low, high = ("tt", "ss_hot") if first < second else ("ss_hot", "tt")
    assert row[2:5] == [f"1.500 ({low})", f"{float(first):.3f}", f"2.250 ({high})"]
    assert row[7] == "extracted"


def test_model_rows_are_marked_model(tmp_path):
    run = write_run(tmp_path / "run", HEADER + "model_loop_gain,tt,12.5,,schematic\n")
    assert list_tables(datasheet(run, tmp_path))["model bench"][1][7] == "model"


def test_sequencer_rows_left_out(tmp_path):
    run = write_run(tmp_path / "run", HEADER + "sequencer_bench,tt,0,,schematic\nbandwidth,tt,400,MHz,layout\n")
    assert set(list_tables(datasheet(run, tmp_path))) == {"Corners", "ac bench"}


@pytest.mark.parametrize("first, second", [(3.0, 6.0), (6.0, 3.0)])
def test_lit_share_takes_the_largest_sample(tmp_path, monkeypatch, first, second):
    monkeypatch.setattr(tables, "CONFIG", ROOT / "tests" / "cases" / "offset_lit.toml")
    rows = f"offset_lit,tt sample 1,{first},mV,schematic\noffset_lit,tt sample 2,{second},mV,schematic\n"
    run = write_run(tmp_path / "run", HEADER + rows, [("eye/tt/post.log", "eye_height_mv = 250\neye_amplitude_mv = 300\n")])
    assert list_tables(datasheet(run, tmp_path))["Lit offset against the eye amplitude"][1] == ["tt", "6", "300", "2"]


def test_block_currents_by_corner(tmp_path):
    logs = [(f"op/{corner}/run.log", f"headroom_v = 0.5\ni_tia_ua = {300 + index}\ni_gm_ua = {270 - index}.5\n")
            for index, corner in enumerate(LOCKED)]
    run = write_run(tmp_path / "run", HEADER + "bandwidth,tt,400,MHz,layout\n", logs)
    rows = list_tables(datasheet(run, tmp_path))["Block currents from the op bench (uA)"]
    assert rows == [["Figure", *LOCKED], ["i_gm_ua", "270.5", "269.5", "268.5", "267.5"],
                    ["i_tia_ua", "300", "301", "302", "303"]]


def test_block_currents_beside_a_repeated_measure(tmp_path):
    logs = [(f"op/{corner}/run.log", "low = 0.18\nlow = 0.21\ni_tia_ua = 300\n") for corner in LOCKED]
    run = write_run(tmp_path / "run", HEADER + "bandwidth,tt,400,MHz,layout\n", logs)
    rows = list_tables(datasheet(run, tmp_path))["Block currents from the op bench (uA)"]
    assert rows == [["Figure", *LOCKED], ["i_tia_ua", "300", "300", "300", "300"]]


def test_repeated_figure_fails_or_gives_its_range(tmp_path):
    run = write_run(tmp_path / "run", HEADER, [("op/tt/run.log", "low = 0.21\nlow = 0.18\nlow = 0.25\n")])
    with pytest.raises(tables.TableError, match="printed twice with different values"):
        tables.printed(run, "op")
    assert tables.printed(run, "op", ranges=True) == {"tt": {"low": (0.18, 0.25)}}


def test_block_currents_missing_at_a_corner(tmp_path):
    logs = [("op/tt/run.log", "i_tia_ua = 300\n"), ("op/ff_hot/run.log", "i_gm_ua = 300\n")]
    run = write_run(tmp_path / "run", HEADER + "bandwidth,tt,400,MHz,layout\n", logs)
    assert tables.main(["datasheet", str(run), str(tmp_path / "page.rst"), "test run"]) == 1


# README results

def test_results_tell_the_typical_row_apart(tmp_path):
    about = "Bit errors over PRBS7 with runs of 100 identical digits, sliced at zero"
    run = tmp_path / "run"
    shutil.copytree(CASE, run)
    table = (run / "spec" / "table.md").read_text()
    table += f"| {about} | at most 0 | 0 |  | tt | 0 | 0 | met |\n" * 2
    (run / "spec" / "table.md").write_text(table)
    readme = tmp_path / "README.md"
    readme.write_text(f"# flume-rx\n\n{tables.BEGIN}\nold\n{tables.END}\n\n## Use\n")
    assert tables.main(["results", str(run), str(readme), "test run"]) == 0
    text = readme.read_text()
    assert f"| {about}, at tt alone | at most 0 |" in text
    assert f"| {about}, at every corner | at most 0 |" in text
    assert "| Differential transimpedance, midband | at least 66 | 79.073 | dBohm | ff_hot |" in text
    assert "From the sign-off run test run." in text and "old" not in text and text.endswith("## Use\n")


def test_results_need_markers(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("# flume-rx\n")
    assert tables.main(["results", str(CASE), str(readme), "test run"]) == 1


# million-bit runs

def test_million(tmp_path):
    (tmp_path / "commit").write_text("abc1234\n2026-01-02\n")
    (tmp_path / "model.log").write_text("model tt: ...\nexit status 0\n")
    for index, corner in enumerate(LOCKED):
        log = tmp_path / "run" / "spec" / "model" / corner / "command.log"
        log.parent.mkdir(parents=True)
        log.write_text("\n".join(f"{name} = {index + 1}.5" for _, name in tables.MILLION) + "\nmillion_s = 40\n")
    page = tmp_path / "million.rst"
    assert tables.main(["million", str(tmp_path), str(page)]) == 0
    rows = list_tables(page.read_text())["Million-bit runs"]
    assert rows[1] == ["tt"] + ["1.5"] * len(tables.MILLION)
    assert rows[4] == ["ff_hot"] + ["4.5"] * len(tables.MILLION)
    assert "commit abc1234 on 2026-01-02" in page.read_text()


def test_million_unfinished_run(tmp_path):
    (tmp_path / "commit").write_text("abc1234\n2026-01-02\n")
    (tmp_path / "model.log").write_text("model tt: ...\n")
    assert tables.main(["million", str(tmp_path), str(tmp_path / "million.rst")]) == 1


# corners and crossings

def test_corners(tmp_path):
    (tmp_path / "commit").write_text("abc1234\n2026-01-02\n")
    (tmp_path / "tt.log").write_text("exit status 0\n")
    shutil.copytree(CASE, tmp_path / "tt")
    log = tmp_path / "tt" / "spec" / "pd" / "tt" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text("idd_ua = 2.4230640000e-01\nina_v               =  4.028888e-01 from=  9.0e-07 to=  1.0e-06\n")
    (tmp_path / "tt" / "spec" / "offset" / "tt_sample_1").mkdir(parents=True)
    page = tmp_path / "corners.rst"
    assert tables.main(["corners", str(tmp_path), str(page), "tt"]) == 0
    found = list_tables(page.read_text())
    assert found["ac bench"][1] == ["transimpedance", "at least 66 dBohm", "79.073"]
    assert found["pd bench"] == [["Figure", "tt"], ["idd_ua", "0.2423"], ["ina_v", "0.4029"]]


def test_corners_missed_row_in_bold(tmp_path):
    (tmp_path / "commit").write_text("abc1234\n2026-01-02\n")
    (tmp_path / "tt.log").write_text("exit status 1\n")
    shutil.copytree(CASE, tmp_path / "tt")
    table = tmp_path / "tt" / "spec" / "table.md"
    table.write_text(table.read_text().replace("| 14.603 | met on the schematic |", "| 14.603 | missed on the schematic |"))
    page = tmp_path / "corners.rst"
    assert tables.main(["corners", str(tmp_path), str(page), "tt"]) == 1
    assert list_tables(page.read_text())["ac bench"][3][2] == "**14.603**"
    assert "- low_cutoff at tt:" in page.read_text()


# bad inputs

def test_missing_values_file_exits_non_zero(tmp_path):
    result = run_tables("datasheet", tmp_path, tmp_path / "page.rst", "test run")
    assert result.returncode != 0
    assert "values.csv: no such file" in result.stderr


def test_missing_column_exits_non_zero(tmp_path):
    run = write_run(tmp_path / "run", "row,where,value,unit\nbandwidth,tt,400,MHz\n")
    result = run_tables("datasheet", run, tmp_path / "page.rst", "test run")
    assert result.returncode != 0
    assert "no column netlist" in result.stderr


@pytest.mark.parametrize("value", ["4OO", "nan", ""])
def test_garbled_number_exits_non_zero(tmp_path, value):
    run = write_run(tmp_path / "run", HEADER + f"bandwidth,tt,{value},MHz,layout\n")
    result = run_tables("datasheet", run, tmp_path / "page.rst", "test run")
    assert result.returncode != 0
    assert "values.csv:2" in result.stderr


def test_garbled_printed_figure(tmp_path):
    run = write_run(tmp_path / "run", HEADER + "bandwidth,tt,400,MHz,layout\n", [("op/tt/run.log", "i_tia_ua = 3O0\n")])
    with pytest.raises(tables.TableError, match="is not 'name = number'"):
        tables.printed(run, "op")


def test_unknown_row(tmp_path):
    run = write_run(tmp_path / "run", HEADER + "nonesuch,tt,1,,layout\n")
    assert tables.main(["datasheet", str(run), str(tmp_path / "page.rst"), "test run"]) == 1
