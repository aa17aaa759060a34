import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from flume_rx import array, stimulus
from flume_rx.measure import MeasureError
from flume_rx.waves import WaveError

from test_measure import figures, received, split, write_wave

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("flat_ic", ROOT / "scripts" / "flat_ic.py")
flat_ic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flat_ic)

SEQ_IC = [
    "* idle table",
    ".ic v(xdut.xseq.x0.a_1108_47#)={vdd}",
    ".ic v(xdut.xseq.release_sync_0_)={0}",
    ".param bypass_edges=18",
]


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "flume_rx.array", *arguments], cwd=ROOT,
                          capture_output=True, text=True)


# victim eye

def write_eye(path, phase=0, swing=0.28):
    time, difference = received(stimulus.pattern("eye", phase), stimulus.stop_time("eye"), swing=swing)
    outp, outn = split(difference)
    write_wave(path, time, outp, outn, names=["time", "v(outp)", "v(outn)"])


@pytest.mark.parametrize("name", ["eye", "alone"])
def test_victim_eye(tmp_path, name):
    write_eye(tmp_path / f"array_{name}.dat")
    write_eye(tmp_path / "array_aggressor.dat", phase=32, swing=0.2)
    result = run(name, str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["eye_height_mv"] == pytest.approx(280, abs=0.01)
    if name == "eye":
        assert figures(result.stdout)["aggressor_eye_mv"] == pytest.approx(200, abs=0.01)


def test_aggressor_on_the_victim_phase_is_closed(tmp_path):
    write_eye(tmp_path / "array_aggressor.dat", phase=0)
    assert array.aggressor_eye(tmp_path)["aggressor_eye_mv"] < 0


def test_power_from_the_deck_log(tmp_path):
    (tmp_path / "array_eye.log").write_text("idd_avg = -1.6e-02\npower_mw = 2.9858076000e+01\n")
    assert array.supply_power(tmp_path, "array_eye") == {"power_mw": pytest.approx(29.858076)}


@pytest.mark.parametrize("text", ["", "power_mw = 1\npower_mw = 2\n"])
def test_power_missing_or_repeated(tmp_path, text):
    (tmp_path / "array_eye.log").write_text(text)
    with pytest.raises(MeasureError):
        array.supply_power(tmp_path, "array_eye")


def test_victim_eye_record_cut_short(tmp_path):
    bits = stimulus.pattern("eye")
    time, difference = received(bits, 900e-9)
    outp, outn = split(difference)
    write_wave(tmp_path / "array_eye.dat", time, outp, outn, names=["time", "v(outp2)", "v(outn2)"])
    result = run("eye", str(tmp_path))
    assert result.returncode == 1
    assert "short of" in result.stderr


def test_missing_record_fails(tmp_path):
    for name in ("eye", "alone", "dark", "pd"):
        result = run(name, str(tmp_path))
        assert result.returncode == 1
        assert "no such file" in result.stderr


# dark victim

def test_dark_peak_to_peak_over_the_last_two_periods():
    time = np.linspace(0, 960e-9, 9601)
    difference = np.where(time < array.DARK_START, 0.1, 1e-3 * np.sin(2 * np.pi * time / 20e-9))
    outp, outn = split(difference)
    assert array.peak_to_peak(time, outp, outn)["dark_pp_mv"] == pytest.approx(2.0, rel=1e-3)


def test_dark_window_is_two_periods():
    assert array.DARK_START == pytest.approx(960e-9 - 254 * 2.5e-9)


def test_dark_record_before_the_window():
    time = np.linspace(0, 300e-9, 31)
    with pytest.raises(MeasureError):
        array.peak_to_peak(time, time, time)


def test_dark_truncated_file(tmp_path):
    path = tmp_path / "array_dark.dat"
    time = np.linspace(0, 960e-9, 97)
    write_wave(path, time, time * 0 + 0.9, time * 0 + 0.9, names=["time", "v(outp2)", "v(outn2)"])
    path.write_text(path.read_text()[:-20])
    with pytest.raises(WaveError):
        array.measure_dark(tmp_path)


# power-down current

def test_supply_average_over_the_last_100_ns():
    time = np.array([0, 850e-9, 900e-9, 950e-9, 1e-6])
    current = np.array([-1e-3, -1e-3, -2e-6, -4e-6, -2e-6])
    assert array.supply_average(time, current)["idd_ua"] == pytest.approx(3.0)


def test_pd_record_short_of_1_us(tmp_path):
    time = np.linspace(0, 800e-9, 81)
    write_wave(tmp_path / "array_pd.dat", time, time * 0 - 1e-6, names=["time", "i(vdd)"])
    with pytest.raises(WaveError):
        array.measure_pd(tmp_path)


# share

def test_share():
    assert array.share(270.0, 300.0) == pytest.approx(90.0)


@pytest.mark.parametrize("alone", [0.0, -5.0, float("nan")])
def test_share_of_a_closed_eye(alone):
    with pytest.raises(MeasureError):
        array.share(100.0, alone)


def test_crosstalk_needs_the_signoff_files(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    result = run("crosstalk", str(tmp_path))
    assert result.returncode == 1
    assert "SIGNOFF_HEADER is not set" in result.stderr


def test_unknown_bench():
    assert run("nokit", "/tmp").returncode == 2


# idle table

def test_array_table_holds_every_channel():
    table = flat_ic.convert(SEQ_IC, "array")
    assert table[0] == ".ic v(xdut.xch1.xseq.x0_a_1108_47)={vdd}"
    assert [line for line in table if "release_sync_0" in line] == [
        f".ic v(xdut.xch{k}.xseq.release_sync_0)={{0}}" for k in range(1, 5)]
    assert table.count(".param bypass_edges=18") == 1
    assert len(table) == 9


def test_single_tables_unchanged():
    assert flat_ic.convert(SEQ_IC, "seq")[:2] == [
        ".ic v(xdut.xseq.x0_a_1108_47)={vdd}", ".ic v(xdut.xseq.release_sync_0)={0}"]
    assert flat_ic.convert(SEQ_IC, "macro")[0] == ".ic v(xdut.xseq_x0_a_1108_47)={vdd}"
