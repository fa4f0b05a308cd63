"""Per-cycle envelope of an RF transient, and the figures built on it (wake-up time, phase gains).

Each whole cycle of the tone (counted from the start of the record) is fitted, by least squares on the
simulator's own samples, with a straight line (a settling DC level, which would otherwise leak into the
tone) plus a cosine and a sine of the tone and of its second and third harmonics; the cycle's amplitude
is the magnitude of the fundamental's pair. The harmonics must be in the fit: over one cycle the line
is not orthogonal to them, and a 10 % second harmonic left out moved the fundamental by 0.2 dB. A
cycle with fewer than 16 samples fails: the deck's step limit must resolve the tone. Gain is 20 log10(amplitude / available source amplitude), where the
available amplitude is half the source EMF's.
"""
import math

import numpy as np

from measure.table import MeasureError

MIN_SAMPLES = 16
HARMONICS = 3


def cycles(t, v, f0):
    """(centre times, amplitudes) of every whole cycle of f0 from the start to the end of the record."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise MeasureError("a waveform needs matching time and value vectors")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not rise monotonically")
    period = 1.0 / f0
    count = int(math.floor((t[-1] - t[0]) / period + 1e-9))
    if count < 1:
        raise MeasureError("the record is shorter than one cycle")
    edges = np.searchsorted(t, t[0] + np.arange(count + 1) * period)
    centres = t[0] + (np.arange(count) + 0.5) * period
    amplitude = np.empty(count)
    for i in range(count):
        a, b = edges[i], edges[i + 1]
        if b - a < MIN_SAMPLES:
            raise MeasureError(f"cycle {i} holds {b - a} samples, fewer than {MIN_SAMPLES}")
        x = t[a:b] - centres[i]
        phase = 2 * np.pi * f0 * x
        tones = [f(n * phase) for n in range(1, HARMONICS + 1) for f in (np.cos, np.sin)]
        design = np.column_stack([np.ones_like(x), x, *tones])
        fit = np.linalg.lstsq(design, v[a:b], rcond=None)[0]
        amplitude[i] = math.hypot(fit[2], fit[3])
    return centres, amplitude


def gain_db(amplitude, emf_peak):
    if not emf_peak > 0:
        raise MeasureError(f"source EMF {emf_peak} V is not positive")
    floor = 1e-30
    return 20 * np.log10(np.maximum(amplitude, floor) / (emf_peak / 2))


def rising_crossing(t, v, level):
    """First time v rises through level (linear between samples)."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    above = v >= level
    hits = np.nonzero(~above[:-1] & above[1:])[0]
    if len(hits) == 0:
        raise MeasureError(f"the enable never rises through {level:g} V")
    i = hits[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def wake(t, vout, ven, emf_peak, f0, vdd, ac_db, band_db=1.0, final_tol_db=0.3, final_window=50e-9):
    """Wake-up figures of one setting: t_us from en's 50% crossing to the last exit from ac_db +- band_db.

    final_db is the mean envelope gain over the last final_window. If it is more than final_tol_db from
    ac_db, or the envelope is outside the band at the end, the amplifier did not wake to its small-signal
    gain, t_us is the whole record (which fails the row) and settled is False.
    """
    if not math.isfinite(ac_db):
        raise MeasureError("the .ac reference gain is not a number")
    t_en = rising_crossing(t, ven, vdd / 2)
    centres, amplitude = cycles(t, vout, f0)
    gain = gain_db(amplitude, emf_peak)
    end = np.asarray(t, float)[-1]
    last = centres >= end - final_window
    if not np.any(last):
        raise MeasureError("no whole cycle in the final window")
    final = float(np.mean(gain[last]))
    record_us = (end - np.asarray(t, float)[0]) * 1e6
    outside = np.nonzero((np.abs(gain - ac_db) > band_db) & (centres > t_en))[0]
    if abs(final - ac_db) > final_tol_db or (len(outside) and outside[-1] == len(gain) - 1):
        return {"t_us": record_us, "final_db": final, "ac_db": ac_db, "settled": False}
    if len(outside) == 0:
        settled = t_en
    else:
        settled = centres[outside[-1]] + 0.5 / f0
    return {"t_us": (settled - t_en) * 1e6, "final_db": final, "ac_db": ac_db, "settled": True}


def window_gain(t, vout, emf_peak, f0, start, stop):
    """Mean envelope gain in dB over the whole cycles centred between start and stop."""
    centres, amplitude = cycles(t, vout, f0)
    inside = (centres >= start) & (centres <= stop)
    if not np.any(inside):
        raise MeasureError(f"no whole cycle between {start:g} s and {stop:g} s")
    return float(np.mean(gain_db(amplitude[inside], emf_peak)))
