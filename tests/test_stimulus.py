import re
from pathlib import Path

import numpy as np
import pytest

from flume_rx import stimulus

ROOT = Path(__file__).resolve().parent.parent


def pwl_points(text):
    body = text.split("pwl(", 1)[1].split(")", 1)[0]
    fields = [field for line in body.splitlines() for field in line.lstrip("+ ").split()]
    numbers = [float(field) for field in fields]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def test_prbs7_period_and_balance():
    bits = stimulus.prbs7(3 * 127)
    assert set(bits) == {0, 1}
    assert bits[127:254] == bits[:127]
    assert bits[254:] == bits[:127]
    assert sum(bits[:127]) == 64


def test_prbs7_longest_runs():
    bits = "".join(map(str, stimulus.prbs7(254)))
    assert "1111111" in bits and "11111111" not in bits
    assert "000000" in bits and "0000000" not in bits


def test_prbs7_recurrence():
    bits = stimulus.prbs7(300)
    for k in range(7, 300):
        assert bits[k] == bits[k - 7] ^ bits[k - 6]


def test_pattern_lengths():
    assert len(stimulus.pattern("eye")) == 376
    assert len(stimulus.pattern("wake")) == 992
    assert stimulus.stop_time("cid") == pytest.approx(1472.5e-9)


def test_cid_layout():
    sequence = stimulus.prbs7(127)
    bits = stimulus.pattern("cid")
    assert len(bits) == 581
    assert bits[:127] == sequence
    assert bits[127:227] == [1] * 100
    assert bits[227:354] == sequence
    assert bits[354:454] == [0] * 100
    assert bits[454:] == sequence


def test_average_extremes_at_the_longest_runs():
    # the seven ones close the period and the first 24 bits hold only five ones
    bits = stimulus.prbs7(127)
    high, low = stimulus.average_extremes(bits)
    assert bits[high - 6:high + 1] == [1] * 7
    assert sum(bits[low - 20:low + 1]) < 7


def test_phase_ends_on_bit_boundaries():
    for end in stimulus.phase_ends():
        bits = (end - stimulus.FIRST_BIT) / stimulus.BIT_TIME
        assert end >= stimulus.PHASE_EARLIEST
        assert bits == pytest.approx(round(bits))


def test_unknown_pattern():
    with pytest.raises(ValueError):
        stimulus.pattern("nokit")


@pytest.mark.parametrize("name", ["eye", "cid", "wake"])
def test_photocurrent_levels(name):
    bits = stimulus.pattern(name)
    text = stimulus.subcircuit(name, bits)
    lines = text.splitlines()
    assert lines[0].startswith("*") and "python3 -m flume_rx.stimulus" in lines[0]
    assert lines[1] == f".subckt light_{name} k a"
    assert lines[2].startswith("iph k a pwl(")
    if name == "wake":
        assert lines[-1].startswith(".param wake_high_end=")
        lines = lines[:-1]
    assert all(line.startswith("+") for line in lines[3:-2])
    assert lines[-1] == f".ends light_{name}"

    time, current = pwl_points(text)
    assert np.all(np.diff(time) > 0)
    assert time[0] == 0 and current[0] == pytest.approx(15e-6)

    # average before the first bit, then each bit at its centre
    assert np.interp(19.9e-9, time, current) == pytest.approx(15e-6)
    centres = 20e-9 + (np.arange(len(bits)) + 0.5) * 2.5e-9
    assert np.allclose(np.interp(centres, time, current), np.array(bits) * 30e-6, atol=1e-12)

    # every ramp lasts 100 ps and starts on a bit boundary
    ramps = np.flatnonzero(np.diff(current) != 0)
    assert np.allclose(time[ramps + 1] - time[ramps], 100e-12, atol=1e-15)
    boundaries = (time[ramps] - 20e-9) / 2.5e-9
    assert np.allclose(boundaries, np.round(boundaries), atol=1e-6)

    # corner points only
    changes = 1 + sum(a != b for a, b in zip(bits, bits[1:]))
    assert len(time) == 1 + 2 * changes


@pytest.mark.parametrize("name", ["eye", "cid", "wake"])
def test_committed_parts_match(name):
    path = ROOT / "bench" / "parts" / f"light_{name}.spice"
    assert path.read_text() == stimulus.subcircuit(name, stimulus.pattern(name))


def test_main_writes_every_part(tmp_path):
    assert stimulus.main([str(tmp_path)]) == 0
    names = sorted(path.name for path in tmp_path.iterdir())
    assert names == ["light_cid.spice", "light_eye.spice", "light_eye_phase32.spice", "light_eye_phase64.spice",
                     "light_eye_phase96.spice", "light_wake.spice"]
    for path in tmp_path.iterdir():
        assert re.search(r"\.subckt light_\w+ k a", path.read_text())


@pytest.mark.parametrize("phase", stimulus.AGGRESSOR_PHASES)
def test_phase_shifts_the_eye_pattern(phase):
    victim = stimulus.pattern("eye")
    aggressor = stimulus.pattern("eye", phase)
    assert len(aggressor) == len(victim)
    assert aggressor[:127 - phase] == victim[phase:127]
    assert aggressor[:len(victim) - phase] == victim[phase:]
    assert aggressor != victim


@pytest.mark.parametrize("phase", stimulus.AGGRESSOR_PHASES)
def test_phase_part_starts_at_the_average(phase):
    text = stimulus.subcircuit("eye", stimulus.pattern("eye", phase), phase)
    assert f".subckt light_eye_phase{phase} k a" in text
    assert text.rstrip().endswith(f".ends light_eye_phase{phase}")
    time, current = pwl_points(text)
    assert current[0] == pytest.approx(15e-6)
    assert np.interp(19.9e-9, time, current) == pytest.approx(15e-6)
    centres = 20e-9 + (np.arange(len(stimulus.pattern("eye"))) + 0.5) * 2.5e-9
    assert np.allclose(np.interp(centres, time, current), np.array(stimulus.pattern("eye", phase)) * 30e-6, atol=1e-12)


@pytest.mark.parametrize("phase", stimulus.AGGRESSOR_PHASES)
def test_committed_phase_parts_match(phase):
    path = ROOT / "bench" / "parts" / f"light_eye_phase{phase}.spice"
    assert path.read_text() == stimulus.subcircuit("eye", stimulus.pattern("eye", phase), phase)


def test_phase_zero_is_the_eye():
    assert stimulus.pattern("eye", 0) == stimulus.pattern("eye")
    assert stimulus.label("eye", 0) == "eye"


@pytest.mark.parametrize("name", ["cid", "wake"])
def test_phase_only_for_the_eye(name):
    with pytest.raises(ValueError):
        stimulus.pattern(name, 32)


def test_main_needs_folder(tmp_path):
    assert stimulus.main([str(tmp_path / "absent")]) == 1
