import numpy as np
import pytest

from flume_rx.waves import WaveError, read

HEADER = " time            v(outp)         v(outn)         \n"


def row(*values):
    return " " + "  ".join(f"{value:.8e}" for value in values) + " \n"


def good_text(count=5, step=1e-9):
    return HEADER + "".join(row(k * step, 0.1 * k, -0.1 * k) for k in range(count))


def write(tmp_path, text, name="wave.dat"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_reads_columns_by_position(tmp_path):
    text = good_text().replace("v(outp)", "v(other)")
    time, outp, outn = read(write(tmp_path, text), 3, until=4e-9)
    assert np.allclose(time, np.arange(5) * 1e-9)
    assert np.allclose(outp, 0.1 * np.arange(5))
    assert np.allclose(outn, -0.1 * np.arange(5))


def test_frequency_scale(tmp_path):
    text = " frequency       zt              \n" + row(1e3, 9e3) + row(1e4, 9.1e3)
    frequency, zt = read(write(tmp_path, text), 2)
    assert list(frequency) == [1e3, 1e4]


def test_missing_file(tmp_path):
    with pytest.raises(WaveError, match="no such file"):
        read(tmp_path / "absent.dat", 3)


@pytest.mark.parametrize("text", ["", "\n \n"])
def test_empty_file(tmp_path, text):
    with pytest.raises(WaveError, match="empty"):
        read(write(tmp_path, text), 3)


def test_no_header(tmp_path):
    text = good_text().split("\n", 1)[1]
    with pytest.raises(WaveError, match="no header"):
        read(write(tmp_path, text), 3)


def test_header_only(tmp_path):
    with pytest.raises(WaveError, match="fewer than two"):
        read(write(tmp_path, HEADER), 3)


def test_wrong_column_count(tmp_path):
    with pytest.raises(WaveError, match="header has 3 columns, expected 4"):
        read(write(tmp_path, good_text()), 4)


def test_cut_mid_line(tmp_path):
    text = good_text()
    with pytest.raises(WaveError, match="cut"):
        read(write(tmp_path, text[:-12]), 3)


def test_ragged_line(tmp_path):
    text = good_text() + row(5e-9, 0.5)
    with pytest.raises(WaveError, match=r":7: 2 fields"):
        read(write(tmp_path, text), 3)


@pytest.mark.parametrize("garbage", ["1.0e-0x", "nan", "inf", "Error:"])
def test_not_a_number(tmp_path, garbage):
    text = good_text() + f" 5.0e-09  {garbage}  0.0 \n"
    with pytest.raises(WaveError, match=":7:"):
        read(write(tmp_path, text), 3)


@pytest.mark.parametrize("time", [3e-9, 4e-9])
def test_scale_must_increase(tmp_path, time):
    text = good_text() + row(time, 0.0, 0.0)
    with pytest.raises(WaveError, match=":7: time does not increase"):
        read(write(tmp_path, text), 3)


def test_record_short_of_until(tmp_path):
    path = write(tmp_path, good_text())
    read(path, 3, until=4e-9)
    with pytest.raises(WaveError, match="short of"):
        read(path, 3, until=5e-9)
