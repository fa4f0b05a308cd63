"""The wake and func post scripts on files laid out as their decks write them."""
import numpy as np
import pytest

from conftest import write_table
from measure import func, wake
from measure.table import MeasureError

F0, EMF, VDD = 2.44e9, 6.3246e-3, 1.8


def waveform(levels_db, stop, en_at=0.1e-6, tau=50e-9):
    t = np.arange(0, stop, 10e-12)
    gain = np.interp(t, *zip(*levels_db))
    on = np.where(t > en_at, 1 - np.exp(-(t - en_at) / tau), 0.0)
    v = 1.2 + on * (EMF / 2) * 10 ** (gain / 20) * np.sin(2 * np.pi * F0 * t)
    en = VDD * np.clip((t - en_at) / 1e-9, 0, 1)
    return t, v, en


def lay_wake(folder, db, tau, ac_db=None, stop=2.03e-6):
    t, v, en = waveform([(0, db), (1, db)], stop, en_at=20e-9, tau=tau)
    write_table(folder / "wake.txt", ["time", "vout", "ven", "emf"], [[a, b, c, EMF] for a, b, c in zip(t, v, en)])
    amp = 0.5 * 10 ** ((db if ac_db is None else ac_db) / 20)
    write_table(folder / "ac.txt", ["frequency", "vre", "vim"], [[F0, 0.0, amp]])


@pytest.mark.parametrize("tau", [40e-9, 150e-9])
def test_wake_time_and_gap_of_a_known_exponential(tmp_path, monkeypatch, tau):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    lay_wake(tmp_path, 28.0, tau, ac_db=28.2)
    fig = wake.run(tmp_path)
    # the band is 1 dB about the .ac gain, which the settled envelope misses by 0.2 dB
    band = np.log(1 / (1 - 10 ** (-0.8 / 20)))
    assert fig["t_us"] == pytest.approx(tau * 1e6 * band, abs=0.003)
    assert fig["ac_db"] == pytest.approx(28.2)
    assert fig["gap_db"] == pytest.approx(0.2, abs=0.01)


def test_wake_past_the_record_fails_the_row(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    lay_wake(tmp_path, 28.0, 1.5e-6)
    assert wake.run(tmp_path)["t_us"] >= 2.0


def test_a_short_record_reads_a_settled_wake(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    lay_wake(tmp_path, 28.0, 40e-9, ac_db=28.2, stop=1.03e-6)
    band = np.log(1 / (1 - 10 ** (-0.8 / 20)))
    assert wake.run(tmp_path)["t_us"] == pytest.approx(0.04 * band, abs=0.003)


def test_a_short_record_that_has_not_settled_fails_the_run(tmp_path, monkeypatch):
    # at 1.03 us the record can't tell a wake of 1.5 us from one of 2.5 us
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    lay_wake(tmp_path, 28.0, 1.5e-6, stop=1.03e-6)
    with pytest.raises(MeasureError, match="not settled"):
        wake.run(tmp_path)


def test_wake_fails_when_the_ac_reference_is_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    lay_wake(tmp_path, 28.0, 50e-9)
    (tmp_path / "ac.txt").unlink()
    with pytest.raises(MeasureError):
        wake.run(tmp_path)


def test_func_phases(tmp_path):
    t, v, _ = waveform([(0, 30), (1.0e-6, 30), (1.001e-6, 10), (1.5e-6, 10), (1.501e-6, 22), (2e-6, 22)], 2e-6, en_at=50e-9)
    write_table(tmp_path / "func.txt", ["time", "vout", "emf"], [[a, b, EMF] for a, b in zip(t, v)])
    fig = func.run(tmp_path, func.windows(["0.8e-6", "1.0e-6", "1.3e-6", "1.5e-6", "1.8e-6", "2.0e-6"]))
    assert fig["gain_max_db"] == pytest.approx(30, abs=0.02)
    assert fig["span_db"] == pytest.approx(20, abs=0.03)
    assert fig["gain_lo_top_db"] == pytest.approx(22, abs=0.02)


def test_func_window_arguments_must_be_rising_pairs():
    for argv in (["1", "2"], ["1e-6", "0.8e-6", "1", "2", "3", "4"], ["a", "b", "c", "d", "e", "f"]):
        with pytest.raises(MeasureError):
            func.windows(argv)
