"""The compression post script and its 1 dB point on signals whose answer is known."""
import math

import numpy as np
import pytest

from conftest import write_table
from measure import compress
from measure.table import MeasureError

F0 = 2.44e9
ONE_DB = 1 - 10 ** (-1 / 20)


def amplitude(dbm):
    """Available voltage amplitude of a power from 50 ohm: half the EMF's peak."""
    return math.sqrt(2 * 50 * 10 ** ((dbm - 30) / 10))


def dbm(volts):
    return 10 * math.log10(volts ** 2 / (2 * 50)) + 30


def cubic(a1, point_dbm):
    """a3 of y = a1 x - a3 x^3 whose input 1 dB point, for x of the available amplitude, is point_dbm."""
    return ONE_DB * 4 / 3 * a1 / amplitude(point_dbm) ** 2


def cubic_gain_db(a1, a3, dbm_in):
    return 20 * math.log10(a1 - 0.75 * a3 * amplitude(dbm_in) ** 2)


def lay_sweep(path, shape, first=-30, last=-5, cycles=24, samples=64, drift=None):
    """compress.txt as the deck writes it: time, vout, emfpk, the levels held for whole cycles."""
    period = 1 / F0
    t = np.arange(0, (last - first + 1) * cycles * period + period / 4, period / samples)
    index = np.minimum(np.floor(t / (cycles * period) + 1e-9), last - first)
    levels = first + index
    available = np.sqrt(2 * 50 * 10 ** ((levels - 30) / 10))
    if drift:
        available = available * drift(t, levels)
    x = available * np.sin(2 * np.pi * F0 * t)
    vout = 0.9 + shape(x)
    write_table(path, ["time", "vout", "emfpk"], np.column_stack([t, vout, 2 * np.sqrt(2 * 50 * 10 ** ((levels - 30) / 10))]).tolist())


def test_p1db_of_a_cubic_gain_curve():
    a1, point = 10.0, -12.3
    a3 = cubic(a1, point)
    levels = np.arange(-30.0, -4.0)
    gains = [cubic_gain_db(a1, a3, level) for level in levels]
    point_in, point_out = compress.p1db(levels, gains)
    assert point_in == pytest.approx(point, abs=0.1)
    assert point_out == pytest.approx(point + 20 * math.log10(a1) - 1, abs=0.1)


def test_the_1db_point_follows_the_cubic():
    a1 = 10.0
    levels = np.arange(-30.0, -5.0)
    found = [compress.p1db(levels, [cubic_gain_db(a1, cubic(a1, point), level) for level in levels])[0] for point in (-14.0, -8.0)]
    assert found[1] - found[0] == pytest.approx(6.0, abs=0.1)


def test_p1db_interpolates_between_levels():
    levels = [-30, -29, -28, -27, -26]
    gains = [20.0, 20.0, 19.6, 18.6, 17.0]
    assert compress.p1db(levels, gains) == pytest.approx((-27.4, -8.4))


def test_compression_run_on_a_cubic_waveform(tmp_path):
    a1, point = 10.0, -12.3
    a3 = cubic(a1, point)
    lay_sweep(tmp_path / "compress.txt", lambda x: a1 * x - a3 * x ** 3)
    fig = compress.run(tmp_path)
    assert fig["ip1db_dbm"] == pytest.approx(point, abs=0.15)
    assert fig["op1db_dbm"] == pytest.approx(point + 19, abs=0.15)
    assert fig["gain_ss_db"] == pytest.approx(20, abs=0.03)
    assert (fig["first_dbm"], fig["last_dbm"], fig["cycles_min"]) == (-30, -5, 24)
    rows = (tmp_path / "compress.csv").read_text().splitlines()
    assert len(rows) == 27
    level, gain = map(float, rows[-1].split(","))
    assert level == -5 and gain == pytest.approx(cubic_gain_db(a1, a3, -5), abs=0.02)


@pytest.mark.parametrize("a3", [0.0, -2.0])
def test_a_gain_that_never_falls_1db_fails(tmp_path, a3):
    lay_sweep(tmp_path / "compress.txt", lambda x: 10 * x - a3 * x ** 3)
    with pytest.raises(MeasureError, match="never falls"):
        compress.run(tmp_path)


def test_a_sweep_that_starts_in_compression_fails():
    a1 = 10.0
    a3 = cubic(a1, -28.0)
    levels = np.arange(-30.0, -24.0)
    with pytest.raises(MeasureError, match="starts in compression"):
        compress.p1db(levels, [cubic_gain_db(a1, a3, level) for level in levels])


def test_a_level_that_has_not_settled_fails(tmp_path):
    period = 1 / F0
    slow = lambda t, levels: np.where(levels == -20, 1 + 0.05 * (t - 10 * 24 * period) / (24 * period), 1.0)
    lay_sweep(tmp_path / "compress.txt", lambda x: 10 * x - cubic(10, -12) * x ** 3, drift=slow)
    with pytest.raises(MeasureError, match="-20.00 dBm did not settle"):
        compress.run(tmp_path)


def test_a_level_shorter_than_two_windows_fails(tmp_path):
    lay_sweep(tmp_path / "compress.txt", lambda x: 10 * x - cubic(10, -12) * x ** 3, cycles=12)
    with pytest.raises(MeasureError, match="fewer than"):
        compress.run(tmp_path)


def test_too_few_samples_a_cycle_fail(tmp_path):
    lay_sweep(tmp_path / "compress.txt", lambda x: 10 * x - cubic(10, -12) * x ** 3, samples=12)
    with pytest.raises(MeasureError, match="samples"):
        compress.run(tmp_path)


def test_missing_or_garbled_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        compress.run(tmp_path)
    lay_sweep(tmp_path / "compress.txt", lambda x: 10 * x - cubic(10, -12) * x ** 3)
    lines = (tmp_path / "compress.txt").read_text().splitlines()
    lines[5000] = lines[5000].replace("e", "x", 1)
    (tmp_path / "compress.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        compress.run(tmp_path)
    write_table(tmp_path / "compress.txt", ["time", "vout"], [[0, 1], [1e-12, 1]])
    with pytest.raises(MeasureError, match="no column"):
        compress.run(tmp_path)


@pytest.mark.parametrize("levels, gains", [
    ([-30, -29, -28], [20, 19]),               # lengths differ
    ([-30, -28, -29, -27], [20, 20, 19, 18]),  # levels that do not rise
    ([-30, -29], [20, 18]),                    # too few levels
    ([-30, -29, -28], [20, math.nan, 18]),     # not a number
])
def test_p1db_arguments_that_make_no_curve_fail(levels, gains):
    with pytest.raises(MeasureError):
        compress.p1db(levels, gains)
