"""Gain compression of the compression bench (tb/compress.sp).

The deck steps the available power of a 2.44 GHz tone in levels, each held for a whole number of
cycles, and writes compress.txt: time, vout, and emfpk (the source EMF's peak at that time). A level is
a run of samples with one EMF peak; its power is the available power (EMF / 2)^2 / (2 * 50 ohm). Its
gain is the mean envelope gain (measure/envelope.py) over its last WINDOW cycles, and the WINDOW cycles
before those must agree with them within SETTLE_DB, or the level did not settle and the run fails.

The small-signal gain is the mean of the lowest SMALL levels, which must agree within FLAT_DB: a sweep
that starts in compression fails rather than giving a compressed reference. The input 1 dB compression
point is where the gain first falls 1 dB below it, linear in dB between levels. The output point is the
output amplitude there as power into 50 ohm: the input point plus the small-signal gain less 1 dB.
The run fails when the gain never falls that far.

Figures: gain_ss_db, ip1db_dbm, op1db_dbm, settle_db (the largest window-to-window change of any
level), first_dbm and last_dbm (the sweep), cycles_min (the fewest whole cycles a level held).
compress.csv in the run folder holds each level's gain.
"""
import math

import numpy as np

from measure.envelope import cycles, gain_db
from measure.table import MeasureError, main, read

F0 = 2.44e9
WINDOW = 8
SETTLE_DB = 0.02
SMALL = 2
FLAT_DB = 0.03


def available_dbm(emf_peak):
    return 10 * math.log10((emf_peak / 2) ** 2 / (2 * 50)) + 30


def levels(t, vout, emf_peak):
    """[(level in dBm, gain in dB, settling in dB, whole cycles)] in the order of the record."""
    t, vout, emf_peak = (np.asarray(column, float) for column in (t, vout, emf_peak))
    if emf_peak.shape != t.shape or np.any(emf_peak <= 0):
        raise MeasureError("the EMF column must hold one positive peak for every sample")
    centres, amplitude = cycles(t, vout, F0)
    starts = np.concatenate([[0], np.nonzero(np.diff(emf_peak))[0] + 1])
    ends = np.concatenate([starts[1:], [len(t)]])
    period = 1 / F0
    found = []
    for start, end in zip(starts, ends):
        level = round(available_dbm(emf_peak[start]), 2)
        # A cycle belongs to the level when it lies between the level's first sample and the next level's.
        # The source switches at the first time step past a whole cycle, so the bounds allow an eighth of
        # a cycle, twice the largest step that the envelope fit accepts
        stop = t[end] if end < len(t) else t[-1] + period
        slack = period / 8
        inside = (centres - period / 2 >= t[start] - slack) & (centres + period / 2 <= stop + slack)
        gains = gain_db(amplitude[inside], emf_peak[start])
        if len(gains) < 2 * WINDOW:
            raise MeasureError(f"the level {level:.2f} dBm holds {len(gains)} whole cycles, fewer than {2 * WINDOW}")
        last, before = float(np.mean(gains[-WINDOW:])), float(np.mean(gains[-2 * WINDOW:-WINDOW]))
        if abs(last - before) > SETTLE_DB:
            raise MeasureError(f"the level {level:.2f} dBm did not settle: its gain moved {last - before:+.3f} dB over its last {2 * WINDOW} cycles")
        found.append((level, last, abs(last - before), len(gains)))
    return found


def _checked(levels_dbm, gains_db):
    levels_dbm, gains_db = np.asarray(levels_dbm, float), np.asarray(gains_db, float)
    if levels_dbm.ndim != 1 or levels_dbm.shape != gains_db.shape:
        raise MeasureError("levels and gains must be lists of one length")
    if not (np.all(np.isfinite(levels_dbm)) and np.all(np.isfinite(gains_db))):
        raise MeasureError("a level or gain is not a finite number")
    if len(levels_dbm) < SMALL + 1:
        raise MeasureError(f"{len(levels_dbm)} levels are too few for a compression point")
    if np.any(np.diff(levels_dbm) <= 0):
        raise MeasureError("the levels do not rise")
    return levels_dbm, gains_db


def small_signal(levels_dbm, gains_db):
    """Mean gain of the lowest SMALL levels, which must agree within FLAT_DB."""
    levels_dbm, gains_db = _checked(levels_dbm, gains_db)
    lowest = gains_db[:SMALL]
    if np.ptp(lowest) > FLAT_DB:
        raise MeasureError(f"the gains of the lowest {SMALL} levels from {levels_dbm[0]:g} dBm differ by {np.ptp(lowest):.3f} dB, "
                           f"more than {FLAT_DB} dB: the sweep starts in compression")
    return float(np.mean(lowest))


def p1db(levels_dbm, gains_db):
    """(input, output) 1 dB compression points in dBm of a gain curve over available input power."""
    levels_dbm, gains_db = _checked(levels_dbm, gains_db)
    target = small_signal(levels_dbm, gains_db) - 1
    below = np.nonzero(gains_db <= target)[0]
    if len(below) == 0:
        raise MeasureError(f"the gain never falls 1 dB below its small-signal value up to {levels_dbm[-1]:g} dBm")
    i = below[0]
    low, high = levels_dbm[i - 1], levels_dbm[i]
    point = low + (gains_db[i - 1] - target) * (high - low) / (gains_db[i - 1] - gains_db[i])
    return float(point), float(point + target)


def run(folder):
    rows = read(folder / "compress.txt", ["time", "vout", "emfpk"])
    t, vout, emf_peak = zip(*rows)
    found = levels(t, vout, emf_peak)
    levels_dbm, gains, settling, held = (np.array(column) for column in zip(*found))
    point_in, point_out = p1db(levels_dbm, gains)
    lines = ["level_dbm,gain_db"] + [f"{level:.2f},{gain:.4f}" for level, gain in zip(levels_dbm, gains)]
    (folder / "compress.csv").write_text("\n".join(lines) + "\n")
    return {"gain_ss_db": small_signal(levels_dbm, gains), "ip1db_dbm": point_in, "op1db_dbm": point_out,
            "settle_db": float(np.max(settling)), "first_dbm": float(levels_dbm[0]), "last_dbm": float(levels_dbm[-1]),
            "cycles_min": int(np.min(held))}


if __name__ == "__main__":
    main(run)
