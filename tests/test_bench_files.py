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


def lay_wake(folder, dbs, taus):
    for setting, db in dbs.items():
        t, v, en = waveform([(0, db), (1, db)], 3e-6, tau=taus[setting])
        write_table(folder / f"wake_{setting}.txt", ["time", "vout", "ven", "emf"], [[a, b, c, EMF] for a, b, c in zip(t, v, en)])
        amp = 0.5 * 10 ** (db / 20)
        write_table(folder / f"ac_{setting}.txt", ["frequency", "vre", "vim"], [[F0, 0.0, amp]])


ONE_DB = np.log(1 / (1 - 10 ** (-1 / 20)))      # 1 dB settling time of an exponential, in tau


@pytest.mark.parametrize("slow", [1, 0])
def test_wake_reports_the_slower_setting_in_either_order(tmp_path, monkeypatch, slow):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    taus = {slow: 150e-9, 1 - slow: 40e-9}
    lay_wake(tmp_path, {1: 28.0, 0: 12.0}, taus)
    fig = wake.run(tmp_path)
    assert fig["t_us"] == pytest.approx(0.15 * ONE_DB, abs=0.002)
    assert fig[f"t_us_{slow}"] == pytest.approx(0.15 * ONE_DB, abs=0.002)
    assert fig[f"t_us_{1 - slow}"] == pytest.approx(0.04 * ONE_DB, abs=0.002)
    assert fig["ac_db"] == pytest.approx(fig[f"ac_db_{slow}"])
    assert fig["ac_db_1"] == pytest.approx(28.0) and fig["ac_db_0"] == pytest.approx(12.0)


def test_wake_fails_when_the_ac_reference_is_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    lay_wake(tmp_path, {1: 28.0, 0: 12.0}, {1: 50e-9, 0: 50e-9})
    (tmp_path / "ac_0.txt").unlink()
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
