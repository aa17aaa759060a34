import os
import stat
import time

import pytest

from flume_rx import spice
from flume_rx.spice import RunError


def test_error_lines_are_caught():
    assert spice.ERROR_LINE.search("Error: no such vector outp\n")
    assert spice.ERROR_LINE.search("doAnalyses: TRAN:  Timestep too small\n")
    assert not spice.ERROR_LINE.search("Note: Starting dynamic gmin stepping\n")


def test_prepare_makes_includes_absolute_and_sets_parameters(tmp_path, monkeypatch):
    (tmp_path / "parts").mkdir()
    (tmp_path / "parts" / "rig.spice").write_text("r1 a 0 1k\n")
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    source = tmp_path / "deck.spice"
    source.write_text('title\n.include "$SIGNOFF_HEADER"\n.include parts/rig.spice\n.end\n')
    deck = spice.prepare(source, tmp_path / "out.sp", {"released": 0, "phase": 2})
    lines = deck.read_text().splitlines()
    assert lines[0] == "title"
    assert lines[1] == ".param released=0 phase=2"
    assert lines[2] == f'.include "{header}"'
    assert lines[3] == f'.include "{tmp_path / "parts" / "rig.spice"}"'


def test_prepare_unset_variable_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    source = tmp_path / "deck.spice"
    source.write_text('title\n.include "$SIGNOFF_NETLIST"\n')
    with pytest.raises(RunError, match="is not set"):
        spice.prepare(source, tmp_path / "out.sp")


def test_prepare_missing_include_fails(tmp_path):
    source = tmp_path / "deck.spice"
    source.write_text("title\n.include parts/none.spice\n")
    with pytest.raises(RunError, match="no file"):
        spice.prepare(source, tmp_path / "out.sp")


def test_prepare_missing_deck_fails(tmp_path):
    with pytest.raises(RunError, match="no deck"):
        spice.prepare(tmp_path / "none.spice", tmp_path / "out.sp")


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice that prints the deck's second line, waits a moment, and fails when that line says so."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\nsleep 0.3\nline=$(sed -n 2p \"$2\")\necho \"$line\"\n"
                      "case \"$line\" in *exit*) exit 3;; esac\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return tmp_path


def deck(folder, name, second):
    path = folder / f"{name}.sp"
    path.write_text(f"{name}\n{second}\n")
    return path


def test_simulate_passes_a_clean_log(fake_ngspice):
    assert spice.simulate(deck(fake_ngspice, "clean", "Note: fine")) > 0.2
    assert (fake_ngspice / "clean.log").read_text() == "Note: fine\n"


@pytest.mark.parametrize("second, reason", [("Error: unknown subckt seq", "unknown subckt"),
                                            ("exit now", "exit status 3")])
def test_simulate_fails_on_an_error_or_a_status(fake_ngspice, second, reason):
    with pytest.raises(RunError, match=reason):
        spice.simulate(deck(fake_ngspice, "bad", second))


def test_simulate_all_runs_side_by_side(fake_ngspice):
    decks = [deck(fake_ngspice, f"run{index}", "Note: fine") for index in range(4)]
    start = time.monotonic()
    seconds = spice.simulate_all(decks, 4)
    assert len(seconds) == 4 and time.monotonic() - start < 1.0


def test_simulate_all_finishes_every_run_before_failing(fake_ngspice):
    decks = [deck(fake_ngspice, "first", "Error: singular matrix"), deck(fake_ngspice, "second", "Note: fine")]
    with pytest.raises(RunError, match="first.sp"):
        spice.simulate_all(decks, 1)
    assert (fake_ngspice / "second.log").read_text() == "Note: fine\n"


def test_simulate_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RunError, match="ngspice"):
        spice.simulate(deck(tmp_path, "lonely", "Note: fine"))
