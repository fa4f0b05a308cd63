import numpy as np
import pytest

from conftest import write_table
from measure import power
from measure.table import MeasureError


def test_mean_of_a_ripple_over_whole_periods():
    t = np.linspace(0, 200e-9, 2001)
    y = 2e-3 + 1e-3 * np.sin(2 * np.pi * t / 10e-9)
    assert power.mean(t, y, 100e-9, 200e-9) == pytest.approx(2e-3, rel=1e-4)


def test_mean_of_a_step_weights_time_not_samples():
    t = np.array([0, 1e-9, 2e-9, 3e-9, 100e-9])
    y = np.array([0, 0, 1, 1, 1.0])
    assert power.mean(t, y, 0, 100e-9) == pytest.approx((98.5e-9) / 100e-9, rel=1e-9)


def test_window_outside_the_record_fails():
    with pytest.raises(MeasureError):
        power.mean([0, 1e-9], [1, 1], 0, 2e-9)


def supply(tmp_path, ivdd, iiref, i1=1e-3, i2=2e-3):
    t = np.linspace(0, 200e-9, 201)
    rows = [[x, ivdd, iiref, i1, i2] for x in t]
    write_table(tmp_path / "supply.txt", ["time", "ivdd", "iiref", "i1", "i2"], rows)


def test_power_counts_both_pins_at_the_corner_supply(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    supply(tmp_path, 4e-3, 50e-6)
    fig = power.power(tmp_path, 100e-9)
    assert fig["p_mw"] == pytest.approx(1.8 * 4.05, rel=1e-9)
    assert fig["iiref_ua"] == pytest.approx(50, rel=1e-9)
    assert (fig["i1_ma"], fig["i2_ma"]) == pytest.approx((1.0, 2.0))


@pytest.mark.parametrize("ivdd, iiref", [(1.5e-6, -0.5e-6), (-0.5e-6, 1.5e-6)])
def test_pd_keeps_each_term_and_its_sign(tmp_path, ivdd, iiref):
    supply(tmp_path, ivdd, iiref)
    fig = power.pd(tmp_path, 200e-9)
    assert fig["i_ua"] == pytest.approx(1.0)
    assert (fig["ivdd_ua"], fig["iiref_ua"]) == pytest.approx((ivdd * 1e6, iiref * 1e6))


def test_bad_arguments_and_missing_files_fail(tmp_path, monkeypatch):
    for argv in ([], ["power"], ["watts", "1e-7"], ["pd", "x"], ["pd", "-1e-7"]):
        with pytest.raises(MeasureError):
            power.command(argv)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(MeasureError):
        power.command(["power", "1e-7"])(tmp_path)
