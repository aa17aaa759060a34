import json
import math
from pathlib import Path

import numpy as np
import pytest
from scipy import special

from flume_rx import model, stimulus
from flume_rx.model import ModelError

CASES = Path(__file__).resolve().parent / "cases"
SWING = stimulus.CURRENT_ONE


@pytest.fixture
def simple():
    return model.load(CASES / "model_simple.json")


def with_changes(parameters, **changes):
    result = dict(parameters)
    result.update(changes)
    return model.check(result)


# parameter file

def test_simple_file_loads(simple):
    assert simple["inb_ohm"] == 5000
    assert simple["sections"] == 24


@pytest.mark.parametrize("name, words", [
    ("model_absent.json", "no parameter file"),
    ("model_truncated.json", "not a whole JSON"),
    ("model_garbled.json", "not a whole JSON"),
    ("model_missing.json", "gm_s is missing"),
])
def test_bad_files_fail(name, words):
    with pytest.raises(ModelError, match=words):
        model.load(CASES / name)


def test_parameter_that_is_not_a_number_fails(simple, tmp_path):
    broken = dict(simple, line_ohm="10M")
    path = tmp_path / "model.json"
    path.write_text(json.dumps(broken))
    with pytest.raises(ModelError, match="line_ohm"):
        model.load(path)


# forward path

def test_one_pole_gives_its_cutoff(simple):
    parameters = with_changes(simple, real_poles_hz=[200e6], gm_s=9.0 / 5000)
    result = model.figures(parameters)
    # the reference is the 10 MHz level, which the pole already lowers a little
    x = math.sqrt((1 + (10 / 200) ** 2) * 10 ** 0.3 - 1)
    assert result["f_high_mhz"] == pytest.approx(200 * x, rel=1e-3)
    assert result["zt_dbohm"] == pytest.approx(20 * math.log10(5000 / math.hypot(1, 0.05)), abs=1e-3)


def test_pole_pair_at_q_of_one_half_is_two_real_poles(simple):
    pair = with_changes(simple, pole_pairs=[[300e6, 0.5]])
    double = with_changes(simple, real_poles_hz=[300e6, 300e6])
    frequency = np.logspace(6, 10, 9)
    assert np.allclose(model.transimpedance(pair, frequency), model.transimpedance(double, frequency))


def test_coupling_adds_the_share_of_ina_at_midband(simple):
    parameters = with_changes(simple, share=0.96, ina_ohm=4000.0)
    assert abs(model.transimpedance(parameters, 10e6)) == pytest.approx(5000 + 0.96 * 4000, rel=1e-5)
    assert abs(model.transimpedance(parameters, 0.01)) == pytest.approx(5000, rel=1e-3)


def test_pole_fit_recovers_known_poles():
    truth = {"real_poles_hz": [450e6], "pole_pairs": [[2e9, 0.55], [5e9, 0.75]]}
    frequency = np.logspace(6, 10, 81)
    response = 15e3 * model.poles(truth, 2j * math.pi * frequency)
    fitted = model.fit_poles(frequency, response)
    assert fitted["real_poles_hz"][0] == pytest.approx(450e6, rel=1e-3)
    assert sorted(f for f, _ in fitted["pole_pairs"]) == pytest.approx([2e9, 5e9], rel=1e-3)


# cancellation loop

def test_loop_gain_at_dc(simple):
    parameters = with_changes(simple, gm_s=2e-3, ina_ohm=4000.0)
    assert model.loop_gain_dc(parameters) == pytest.approx(2e-3 * 9000 / 2)


def test_lumped_loop_gives_known_low_cutoff(simple):
    # every input's current reaches the tia, and the coupling's corner lies far below the loop's
    resistance, capacitance, t0 = 1e7, 1e-11, 9.0
    parameters = with_changes(simple, gm_s=t0 / 5000, share=1.0, coupling_s=1.0, line_ohm=resistance,
                              line_f=1e-30, end_f=capacitance, sections=1, real_poles_hz=[2e9])
    result = model.figures(parameters)
    ratio = 10 ** -0.3
    expected = math.sqrt((ratio * (1 + t0) ** 2 - 1) / (1 - ratio)) / (2 * math.pi * resistance * capacitance)
    assert result["loop_gain"] == pytest.approx(t0)
    assert result["f_low_khz"] * 1e3 == pytest.approx(expected, rel=2e-3)


def test_loop_divides_the_dc_gain(simple):
    parameters = with_changes(simple, gm_s=9.0 / 5000, share=1.0, coupling_s=1.0, real_poles_hz=[2e9])
    assert model.loop_gain_dc(parameters) == pytest.approx(9.0)
    assert abs(model.transimpedance(parameters, 1e-3)) == pytest.approx(5000 / 10, rel=1e-3)
    assert model.operating_output(parameters) == pytest.approx(-0.075 + 5000 * 15e-6 / 10)


def test_distributed_line_matches_the_open_line(simple):
    resistance, capacitance = 1e7, 2e-12
    parameters = with_changes(simple, line_ohm=resistance, line_f=capacitance, end_f=1e-30, sections=400)
    omega = np.array([1, 10, 100]) / (resistance * capacitance)
    exact = 1 / np.cosh(np.sqrt(1j * omega * resistance * capacitance))
    assert np.allclose(model.line(parameters, 1j * omega), exact, rtol=2e-3, atol=1e-6)


def test_line_delay_is_not_a_pole(simple):
    # same dc time constant, but the line barely moves at first
    line = with_changes(simple, line_f=10e-12, end_f=1e-30, sections=100)
    pole = with_changes(simple, line_f=1e-30, end_f=5e-12, sections=1)
    early = 2j * math.pi * 1e6
    assert abs(model.line(line, early)) < 0.01 * abs(model.line(pole, early))


def test_bypass_keeps_the_tap_resistance(simple):
    parameters = with_changes(simple, line_f=1e-30, end_f=1e-11)
    omega = 1 / (1e5 * 1e-11)
    assert abs(model.line(parameters, 1j * omega, "fast")) == pytest.approx(1 / math.sqrt(2), rel=1e-6)
    omega = 1 / (3e5 * 1e-11)
    assert abs(model.line(parameters, 1j * omega, "partial")) == pytest.approx(1 / math.sqrt(2), rel=1e-6)


# limiter

def sweep(slope, high, low):
    current = np.arange(121) * 0.25e-6
    linear = slope * (current - 15e-6)
    output = np.where(linear >= 0, high * np.tanh(linear / high), low * np.tanh(linear / low))
    return current, output + 0.006


@pytest.mark.parametrize("high, low", [(0.5, 0.8), (0.8, 0.5)])
def test_limiter_fit_and_worse_end(high, low):
    slope = 15e3
    current, output = sweep(slope, high, low)
    result = model.fit_limiter(current, output)
    assert result["limiter_high_v"] == pytest.approx(high, rel=1e-3)
    assert result["limiter_low_v"] == pytest.approx(low, rel=1e-3)
    end = slope * 15e-6
    worse = max(1 - high * math.tanh(end / high) / end, 1 - low * math.tanh(end / low) / end)
    # the slope is taken by central difference, which sees a trace of the bend
    assert result["compression_pct"] == pytest.approx(100 * worse, rel=0.02)


def clipped(current):
    """A limiter that is not a tanh: it bends like one, then clips hard at 0.45 V."""
    linear = 20e3 * (current - 15e-6)
    return np.clip(0.5 * np.tanh(linear / 0.5), -0.45, 0.45)


def test_fine_centre_and_coarse_reach_fit_as_the_even_sweep():
    even = 15e-6 + np.arange(-400, 401) * 2.5e-6
    index = np.arange(-400, 401)
    split = even[(np.abs(index) <= 40) | (index % 10 == 0)]
    whole = model.fit_limiter(even, clipped(even))
    part = model.fit_limiter(split, clipped(split))
    assert part["limiter_high_v"] == pytest.approx(whole["limiter_high_v"], rel=1e-3)
    assert part["limiter_low_v"] == pytest.approx(whole["limiter_low_v"], rel=1e-3)


def write_sweep(path, current):
    path.write_text("i(sweep) output\n" + "".join(f"{c:.6e} {v:.6e}\n" for c, v in zip(current, clipped(current))))


def test_sweep_joins_its_three_parts(tmp_path):
    write_sweep(tmp_path / "forward_sweep_low.dat", np.arange(-985, -84, 25) * 1e-6)
    write_sweep(tmp_path / "forward_sweep_centre.dat", np.arange(-85, 115.1, 2.5) * 1e-6)
    write_sweep(tmp_path / "forward_sweep_high.dat", np.arange(115, 1016, 25) * 1e-6)
    current, output = model.sweep(tmp_path)
    assert current.size == 37 + 80 + 36
    assert np.all(np.diff(current) > 0)
    assert output == pytest.approx(clipped(current), abs=1e-6)


def test_sweep_with_a_gap_fails(tmp_path):
    write_sweep(tmp_path / "forward_sweep_low.dat", np.arange(-985, -84, 25) * 1e-6)
    write_sweep(tmp_path / "forward_sweep_centre.dat", np.arange(-80, 115.1, 2.5) * 1e-6)
    write_sweep(tmp_path / "forward_sweep_high.dat", np.arange(115, 1016, 25) * 1e-6)
    with pytest.raises(ModelError, match="centre part starts"):
        model.sweep(tmp_path)


def test_limiter_sides(simple):
    parameters = with_changes(simple, limiter_high_v=0.1, limiter_low_v=0.4)
    result = model.limiter(parameters, [0.1, -0.1, 0.0])
    assert result == pytest.approx([0.1 * math.tanh(1), -0.4 * math.tanh(0.25), 0.0])


def test_limiter_sweep_without_the_average_fails():
    current = np.arange(10) * 1e-6
    with pytest.raises(ModelError, match="average"):
        model.fit_limiter(current, current * 1e3)


# eye

def test_eye_of_a_flat_path_is_the_whole_swing(simple):
    assert model.eye(simple) == pytest.approx(5000 * SWING * 1e3, rel=1e-6)


def test_eye_through_a_known_limiter(simple):
    parameters = with_changes(simple, limiter_high_v=0.1, limiter_low_v=0.2, offset_v=0.05)
    half = 5000 * SWING / 2
    expected = 0.1 * math.tanh(half / 0.1) + 0.2 * math.tanh(half / 0.2)
    assert model.eye(parameters) == pytest.approx(expected * 1e3, rel=1e-6)


def test_eye_shrinks_behind_a_slow_pole(simple):
    fast = with_changes(simple, real_poles_hz=[2e9])
    slow = with_changes(simple, real_poles_hz=[100e6])
    assert model.eye(slow) < 0.8 * model.eye(fast)


def test_eye_follows_the_peak_current(simple):
    assert model.eye(simple, peak=60e-6) == pytest.approx(5000 * 60e-6 * 1e3, rel=1e-6)
    assert model.eye(simple, peak=5e-6) == pytest.approx(5000 * 5e-6 * 1e3, rel=1e-6)


# bit-error ratio: without a loop the zeros sit at offset_v and the ones at offset_v + 5 kohm times the peak

def test_error_ratio_of_equal_margins(simple):
    expected = special.erfc(7.5 / math.sqrt(2)) / 2
    assert model.error_ratio(simple, SWING, 0.01) == pytest.approx(expected, rel=1e-6)


def test_error_ratio_falls_with_noise(simple):
    assert model.error_ratio(simple, SWING, 0.005) < 1e-6 * model.error_ratio(simple, SWING, 0.01)


def test_sensitivity_of_a_flat_path(simple):
    # 64 of the 127 bits are ones
    sigma = 0.005
    needed = sigma * math.sqrt(2) * special.erfcinv(2e-12 * 127 / 64)
    expected = (0.075 + needed) / 5000
    assert model.sensitivity(simple, sigma) == pytest.approx(expected, rel=1e-6)


def test_sensitivity_beyond_its_range_fails(simple):
    with pytest.raises(ModelError, match="over 1e-12"):
        model.sensitivity(simple, 0.05)


# noise and the million-bit run

def test_flat_noise_gives_known_input_noise(simple):
    expected = 1e-7 * math.sqrt(400e6 - 10e3) / 5000
    assert model.input_noise(simple) == pytest.approx(expected, rel=1e-4)


def test_shaped_noise_has_the_density_of_the_file(simple):
    step = stimulus.BIT_TIME / 16
    noise = model.shaped_noise(simple, 2 ** 18, step, seed=3)
    assert noise.std() == pytest.approx(1e-7 * math.sqrt(1 / (2 * step)), rel=0.01)


def test_million_bit_run_without_noise(simple):
    quiet = with_changes(simple, noise_v=[1e-15, 1e-15])
    result = model.million(quiet, stimulus.prbs7(127), 5000, seed=1)
    assert result["eye_mv"] == pytest.approx(5000 * SWING * 1e3, rel=1e-6)
    assert result["errors"] == 0


def test_million_bit_run_slices_at_zero(simple):
    # an offset of 60% of the swing lifts every zero above the slicer
    shifted = with_changes(simple, noise_v=[1e-15, 1e-15], offset_v=-0.075 + 0.6 * 5000 * SWING)
    result = model.million(shifted, stimulus.prbs7(127), 5000, seed=1)
    bits = np.tile(stimulus.prbs7(127), 40)[:result["bits"]]
    assert result["errors"] == np.count_nonzero(bits == 0)


def test_million_bit_run_q_factor(simple):
    noisy = with_changes(simple, noise_v=[2e-6, 2e-6])
    result = model.million(noisy, stimulus.prbs7(127), 20000, seed=1)
    sigma = 2e-6 * math.sqrt(16 / (2 * stimulus.BIT_TIME))
    assert result["q"] == pytest.approx(5000 * SWING / (2 * sigma), rel=0.05)


def test_runs_pattern():
    bits = model.runs_pattern()
    assert len(bits) == 2 * 127 + 200
    assert bits[127:227] == [1] * 100
    assert bits[354:] == [0] * 100


# block runs

def test_printed_figure_missing_fails(tmp_path):
    log = tmp_path / "forward.log"
    log.write_text("gm_us = 2.2e+03\n")
    assert model.printed(log, ("gm_us",)) == {"gm_us": 2.2e3}
    with pytest.raises(ModelError, match="loop_gain_direct"):
        model.printed(log, ("gm_us", "loop_gain_direct"))

