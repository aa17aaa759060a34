import pytest

from flume_rx import release, spice
from test_measure import release_record, write_wave, zt_sweep

NAMES = ("time", "v(outp)", "v(outn)", "v(xdut.xcore.filtp)", "v(xdut.xcore.filtn)", "v(xdut.partial)", "v(pd)")


@pytest.fixture
def signoff_dir(tmp_path, monkeypatch):
    for name in ("header", "cells"):
        (tmp_path / f"{name}.spice").write_text("* empty\n")
    folder = tmp_path / "run"
    folder.mkdir()
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.delenv("SIGNOFF_RELEASE_STOP", raising=False)
    monkeypatch.delenv("SIGNOFF_RELEASE_MAX_STEP", raising=False)
    return folder


def fake_runs(write_ac=True, stop=500e-6):
    """Stands in for ngspice: the ac sweep and the transient write what the decks would."""
    def simulate_all(decks, workers):
        ac, tran = decks
        assert ac.parent.name == "ac" and tran.parent.name == "tran"
        if write_ac:
            write_wave(ac.parent / "ac.dat", *zt_sweep(2e4), names=("frequency", "zt"))
        write_wave(tran.parent / "release.dat", *release_record(stop=stop), names=NAMES)
        return [1.0, 2.0]
    return simulate_all


def test_bench_figures(signoff_dir, monkeypatch):
    monkeypatch.setattr(spice, "simulate_all", fake_runs())
    figures = release.bench()
    assert figures["eye_amplitude_from_zt_mv"] == pytest.approx(0.6 / (1 + (10 / 300) ** 2) ** 0.5 * 1e3, rel=1e-3)
    assert figures["deviation_pct"] == pytest.approx(30 / figures["eye_amplitude_from_zt_mv"] * 100, rel=1e-3)
    assert figures["stop_us"] == 500
    deck = (signoff_dir / "tran" / "release.sp").read_text().splitlines()
    assert deck[1] == ".param stop=5.000000e-04 max_step=1.000000e-08"
    assert (signoff_dir / "ac" / "ac.sp").read_text().splitlines()[1].endswith('header.spice"')


def test_bench_short_run(signoff_dir, monkeypatch):
    monkeypatch.setenv("SIGNOFF_RELEASE_STOP", "2e-4")
    monkeypatch.setattr(spice, "simulate_all", fake_runs(stop=2e-4))
    assert release.bench()["stop_us"] == 200


def test_bench_without_the_ac_record(signoff_dir, monkeypatch, capsys):
    monkeypatch.setattr(spice, "simulate_all", fake_runs(write_ac=False))
    assert release.main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "ac.dat: no such file" in captured.err


def test_bench_with_a_record_cut_short(signoff_dir, monkeypatch, capsys):
    monkeypatch.setattr(spice, "simulate_all", fake_runs(stop=300e-6))
    assert release.main([]) == 1
    assert "short of 500" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["long", "-1"])
def test_bench_bad_stop(signoff_dir, monkeypatch, text, capsys):
    monkeypatch.setenv("SIGNOFF_RELEASE_STOP", text)
    assert release.main([]) == 1
    assert "SIGNOFF_RELEASE_STOP" in capsys.readouterr().err


def test_bench_needs_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert release.main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
