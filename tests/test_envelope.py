import math

import numpy as np
import pytest

from measure import envelope
from measure.table import MeasureError

F0 = 2.44e9
EMF = 6.3246e-3            # -40 dBm available from 50 ohm
VDD = 1.8
GAIN = 10 ** (25 / 20)     # 25 dB over the available voltage


def record(amplitude, stop=3e-6, step=10e-12, en_at=0.1e-6, rising=True, dc=None):
    t = np.arange(0, stop + step / 2, step)
    a = amplitude(t)
    v = a * np.sin(2 * np.pi * F0 * t) + (dc(t) if dc else 0.9)
    edge = np.clip((t - en_at) / 1e-9, 0, 1)
    en = VDD * (edge if rising else 1 - edge)
    return t, v, en


def step_amplitude(tau, en_at=0.1e-6):
    full = GAIN * EMF / 2
    return lambda t: full * np.where(t > en_at, 1 - np.exp(-(t - en_at) / tau), 0.0)


def test_cycle_amplitude_of_a_sine():
    t = np.arange(0, 20 / F0, 1e-12)
    _, amp = envelope.cycles(t, 0.3 + 0.05 * np.sin(2 * np.pi * F0 * t + 0.7), F0)
    assert amp == pytest.approx(0.05, rel=1e-3)


def test_known_one_db_time_of_an_exponential_step():
    tau = 100e-9
    t, v, en = record(step_amplitude(tau))
    fig = envelope.wake(t, v, en, EMF, F0, VDD, ac_db=25.0)
    expected = tau * math.log(1 / (1 - 10 ** (-1 / 20)))      # 2.216 tau
    assert fig["t_us"] == pytest.approx(expected * 1e6, abs=0.001)
    assert fig["final_db"] == pytest.approx(25.0, abs=0.01)


def test_a_settling_dc_level_does_not_move_the_envelope():
    tau = 100e-9
    t, v, en = record(step_amplitude(tau), dc=lambda t: 1.8 - 0.6 * (1 - np.exp(-np.maximum(t - 0.1e-6, 0) / 50e-9)))
    fig = envelope.wake(t, v, en, EMF, F0, VDD, ac_db=25.0)
    assert fig["t_us"] == pytest.approx(0.2216, abs=0.002)


def test_time_counts_from_the_enable_edge():
    tau = 100e-9
    t, v, en = record(step_amplitude(tau, en_at=0.5e-6), en_at=0.5e-6)
    fig = envelope.wake(t, v, en, EMF, F0, VDD, ac_db=25.0)
    assert fig["t_us"] == pytest.approx(0.2216, abs=0.001)


def test_slow_tail_fails_with_the_whole_record():
    full = GAIN * EMF / 2
    amp = lambda t: full * np.where(t > 0.1e-6, 1 - 0.2 * np.exp(-(t - 0.1e-6) / 10e-6), 0.0)
    t, v, en = record(amp)
    fig = envelope.wake(t, v, en, EMF, F0, VDD, ac_db=25.0)
    assert fig["t_us"] == pytest.approx(3.0, abs=1e-6)


@pytest.mark.parametrize("under_db, woke", [(0.2, True), (0.4, False), (-0.4, False)])
def test_a_settled_level_under_the_ac_gain_is_judged_against_the_tolerance(under_db, woke):
    tau = 40e-9
    t, v, en = record(step_amplitude(tau))
    fig = envelope.wake(t, v, en, EMF, F0, VDD, ac_db=25.0 + under_db)
    assert fig["final_db"] == pytest.approx(25.0, abs=0.02)
    if woke:
        assert fig["t_us"] < 1.0
    else:
        assert fig["t_us"] == pytest.approx(3.0, abs=1e-6)


def test_a_dead_output_fails_with_the_whole_record():
    t, v, en = record(lambda t: 1e-9 + 0 * t)
    fig = envelope.wake(t, v, en, EMF, F0, VDD, ac_db=25.0)
    assert fig["t_us"] == pytest.approx(3.0, abs=1e-6)
    assert fig["final_db"] < -100


def test_an_enable_that_never_rises_fails():
    t, v, en = record(step_amplitude(100e-9), rising=False)
    with pytest.raises(MeasureError):
        envelope.wake(t, v, en, EMF, F0, VDD, ac_db=25.0)


def test_garbled_waveforms_fail():
    with pytest.raises(MeasureError):
        envelope.cycles([0, 1e-9, 0.5e-9], [0, 1, 2], F0)
    with pytest.raises(MeasureError):
        envelope.cycles([0, 1e-12], [0, 1], F0)
    with pytest.raises(MeasureError):
        envelope.cycles([0, 1e-9], [0, 1, 2], F0)
    with pytest.raises(MeasureError):
        envelope.gain_db(np.array([1.0]), 0.0)


def test_window_gain_of_three_phases():
    full = EMF / 2
    level = lambda t: full * np.select([t < 1e-6, t < 1.5e-6], [10 ** 1.5, 10 ** 0.5], 10 ** 1.0)
    t, v, _ = record(level, stop=2e-6)
    assert envelope.window_gain(t, v, EMF, F0, 0.8e-6, 1.0e-6) == pytest.approx(30, abs=0.01)
    assert envelope.window_gain(t, v, EMF, F0, 1.3e-6, 1.5e-6) == pytest.approx(10, abs=0.01)
    assert envelope.window_gain(t, v, EMF, F0, 1.8e-6, 2.0e-6) == pytest.approx(20, abs=0.01)
    with pytest.raises(MeasureError):
        envelope.window_gain(t, v, EMF, F0, 2.5e-6, 2.7e-6)


@pytest.mark.parametrize("phase", [0.3, 1.9, -2.4])
def test_harmonics_do_not_move_the_fundamental(phase):
    t = np.arange(0, 20 / F0, 10e-12)
    tone = 0.1 * np.sin(2 * np.pi * F0 * t)
    distortion = 0.01 * np.cos(4 * np.pi * F0 * t + phase) + 0.005 * np.sin(6 * np.pi * F0 * t - phase)
    _, amp = envelope.cycles(t, 0.9 + tone + distortion, F0)
    assert amp == pytest.approx(0.1, rel=1e-4)


def test_a_cycle_that_the_step_does_not_resolve_fails():
    t = np.arange(0, 4 / F0, 1 / F0 / 12)
    with pytest.raises(MeasureError):
        envelope.cycles(t, np.sin(2 * np.pi * F0 * t), F0)
