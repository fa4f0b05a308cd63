"""The two-tone post script and its intercept on signals whose answer is known."""
import math

import numpy as np
import pytest

from conftest import write_table
from measure import twotone
from measure.table import MeasureError

F1, F2 = 2.42e9, 2.46e9
LEVELS = (-45.0, -40.0, -35.0)
HOLD = 300e-9
STEP = 1 / 2.5e9 / 64
A1 = 4.0


def amplitude(dbm):
    """Available voltage amplitude of a power from 50 ohm: half the EMF's peak."""
    return math.sqrt(2 * 50 * 10 ** ((dbm - 30) / 10))


def cubic(iip3_dbm, a1=A1):
    """a3 of y = a1 x - a3 x^3 whose IIP3, for x of the available amplitude per tone, is iip3_dbm."""
    return 4 / 3 * a1 / amplitude(iip3_dbm) ** 2


def record(shape, levels=LEVELS, hold=HOLD, step=STEP, tones=(F1, F2), drift=None):
    """(time, vout, emfpk) as the deck writes them: equal tones stepped in levels held for hold each."""
    t = np.arange(0, len(levels) * hold + step / 2, step)
    index = np.minimum(np.floor(t / hold + 1e-9), len(levels) - 1).astype(int)
    available = np.array([amplitude(level) for level in levels])[index]
    x = available * sum(np.sin(2 * np.pi * f * t) for f in tones)
    vout = 0.9 + shape(x, t)
    if drift:
        vout = vout + drift(t)
    return t, vout, 2 * available


def lay(folder, *columns):
    write_table(folder / "twotone.txt", ["time", "vout", "emfpk"], np.column_stack(columns).tolist())


def memoryless(a3, a1=A1):
    return lambda x, t: a1 * x - a3 * x ** 3


def rectangular_iip3(t, vout, level, stop):
    """The intercept from a plain DFT of the window that ends at stop, without the Hann weights."""
    inside = (t > stop - twotone.WINDOW + STEP / 2) & (t <= stop + STEP / 2)
    tones = {f: 2 * abs(np.mean(vout[inside] * np.exp(-2j * np.pi * f * t[inside]))) for f in (F1, F2, 2 * F1 - F2, 2 * F2 - F1)}
    fundamental = 10 * math.log10(tones[F1] * tones[F2])
    product = 10 * math.log10(tones[2 * F1 - F2] * tones[2 * F2 - F1])
    return level + (fundamental - product) / 2


def test_intercept_slope_and_gain_of_a_cubic(tmp_path):
    lay(tmp_path, *record(memoryless(cubic(-10.0))))
    fig = twotone.run(tmp_path)
    assert fig["iip3_dbm"] == pytest.approx(-10.0, abs=0.1)
    assert fig["iip3_m45_dbm"] == fig["iip3_dbm"]
    # the tones' own compression, 0.08 dB at -35 dBm, lowers the highest level's figure by half of it
    assert fig["iip3_m35_dbm"] == pytest.approx(-10.04, abs=0.1)
    assert fig["im3_slope"] == pytest.approx(3.0, abs=0.01)
    assert fig["im3_slope_m45_m40"] == pytest.approx(3.0, abs=0.01)
    assert fig["gain_db"] == pytest.approx(20 * math.log10(A1), abs=0.02)
    assert (fig["first_dbm"], fig["last_dbm"]) == (-45, -35)
    assert fig["settle_db"] < 0.01
    rows = (tmp_path / "twotone.csv").read_text().splitlines()
    assert len(rows) == 4
    level, f1, _, low, *_ = map(float, rows[1].split(","))
    assert level == -45
    assert f1 == pytest.approx(A1 * amplitude(-45), rel=1e-3)
    assert low == pytest.approx(0.75 * cubic(-10.0) * amplitude(-45) ** 3, rel=1e-3)


@pytest.mark.parametrize("factor", [2.0, 4.0, 0.5])
def test_the_intercept_follows_the_cubic(tmp_path, factor):
    lay(tmp_path, *record(memoryless(cubic(-10.0) * factor)))
    assert twotone.run(tmp_path)["iip3_dbm"] == pytest.approx(-10.0 - 10 * math.log10(factor), abs=0.1)


def test_an_expanding_cubic_has_the_same_intercept(tmp_path):
    lay(tmp_path, *record(memoryless(-cubic(-14.0))))
    assert twotone.run(tmp_path)["iip3_dbm"] == pytest.approx(-14.0, abs=0.1)


def test_a_slow_drift_of_the_output_does_not_move_the_intercept(tmp_path):
    # out creeps 20 mV after each step with a 200 ns time constant, as it does after the tones start
    steps = [index * HOLD for index in range(len(LEVELS))]
    drift = lambda t: sum(0.02 * (1 - np.exp(-np.maximum(t - start, 0) / 200e-9)) * (t >= start) for start in steps)
    t, vout, emf = record(memoryless(cubic(-10.0)), drift=drift)
    assert abs(rectangular_iip3(t, vout, -45.0, t[t < HOLD][-1]) + 10.0) > 2
    lay(tmp_path, t, vout, emf)
    fig = twotone.run(tmp_path)
    assert fig["iip3_dbm"] == pytest.approx(-10.0, abs=0.5)
    assert fig["im3_slope"] == pytest.approx(3.0, abs=0.1)


def test_samples_off_the_grid_are_resampled(tmp_path):
    lay(tmp_path, *record(memoryless(cubic(-12.0)), step=5.9e-12))
    assert twotone.run(tmp_path)["iip3_dbm"] == pytest.approx(-12.0, abs=0.1)


def test_a_missing_tone_fails(tmp_path):
    lay(tmp_path, *record(memoryless(cubic(-10.0)), tones=(F1,)))
    with pytest.raises(MeasureError, match="2.46 GHz is missing"):
        twotone.run(tmp_path)


def test_an_im3_product_at_the_floor_fails(tmp_path):
    noise = np.random.default_rng(1)
    t, vout, emf = record(memoryless(0.0))
    lay(tmp_path, t, vout + 1e-7 * noise.standard_normal(len(t)), emf)
    with pytest.raises(MeasureError, match="numerical floor"):
        twotone.run(tmp_path)


def test_an_empty_or_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        twotone.run(tmp_path)
    (tmp_path / "twotone.txt").write_text("time vout emfpk\n")
    with pytest.raises(MeasureError, match="no data"):
        twotone.run(tmp_path)
    write_table(tmp_path / "twotone.txt", ["time", "vout"], [[0, 1], [1e-12, 1]])
    with pytest.raises(MeasureError, match="no column"):
        twotone.run(tmp_path)


def test_a_level_shorter_than_two_windows_fails(tmp_path):
    lay(tmp_path, *record(memoryless(cubic(-10.0)), hold=150e-9))
    with pytest.raises(MeasureError, match="less than two windows"):
        twotone.run(tmp_path)


def test_a_level_that_has_not_settled_fails(tmp_path):
    # the cubic grows 30 % over each level
    growing = lambda x, t: A1 * x - cubic(-10.0) * (1 + 0.3 * (t % HOLD) / HOLD) * x ** 3
    lay(tmp_path, *record(growing))
    with pytest.raises(MeasureError, match="-45.00 dBm did not settle"):
        twotone.run(tmp_path)


def test_too_few_levels_fail(tmp_path):
    lay(tmp_path, *record(memoryless(cubic(-10.0)), levels=(-45.0, -40.0)))
    with pytest.raises(MeasureError, match="fewer than 3"):
        twotone.run(tmp_path)


def test_too_coarse_a_step_fails(tmp_path):
    lay(tmp_path, *record(memoryless(cubic(-10.0)), step=20e-12))
    with pytest.raises(MeasureError, match="samples a period"):
        twotone.run(tmp_path)


def test_a_window_of_no_whole_periods_fails():
    t, vout, _ = record(memoryless(cubic(-10.0)))
    amplitudes, floor = twotone.spectrum(t, vout, 250e-9, window=50e-9)
    assert amplitudes["f1"] == pytest.approx(A1 * amplitude(-45), rel=1e-3)
    with pytest.raises(MeasureError, match="no whole number of periods"):
        twotone.spectrum(t, vout, 250e-9, window=75e-9)


def test_the_table_takes_only_runs_on_the_layouts():
    import sys
    from pathlib import Path
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
    import twotone_table

    for said in ("Configured netlists", "Extracted netlists"):
        twotone_table.on_layouts("run.log", [f"Not a sign-off. {said}; runs in build/x/spec"])
    drawn = twotone_table.blocks()[0]
    with pytest.raises(SystemExit):
        twotone_table.on_layouts("run.log", [f"Not a sign-off. Schematic of {drawn[0]}; runs in build/x/spec"])
    with pytest.raises(SystemExit):
        twotone_table.on_layouts("run.log", ["twotone tt: iip3_dbm=-7.5"])
