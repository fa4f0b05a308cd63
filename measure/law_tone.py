"""Figures of the tone law bench (tb/law_tone.sp), one corner a run.

The deck writes points.txt (point, vctrl, ac_db: one row a setting, vctrl rising) and tone.txt (point,
vout, emf, with time: the last 200 ns of a 400 ns record of a -50 dBm tone at 2.44 GHz at each setting,
appended in order). Each point's tone gain is the mean envelope gain (measure/envelope.py) over its
record's last 100 ns; a point whose 100 ns before differs by more than SETTLED_DB has not settled, and
fails the run.
Figures: min_step_db (the smallest gain step from one point to the next), min_step_v (the vctrl where
that step starts), gap_db (the largest ac_db - tone gain), points, pitch_mv, start_v and stop_v.
"""
import numpy as np

from measure.envelope import cycles, gain_db
from measure.table import MeasureError, main, read

F0 = 2.44e9
WINDOW = 100e-9
SETTLED_DB = 2e-3
MAX_PITCH = 15e-3
# vctrl is printed to finite precision
SLACK = 1e-9


def settled_gain(t, vout, emf):
    """Mean envelope gain over the record's last WINDOW, checked against the WINDOW before it."""
    centres, amplitude = cycles(t, vout, F0)
    if centres[-1] - centres[0] < 2 * WINDOW - 2 / F0:
        raise MeasureError(f"a record of {(t[-1] - t[0]) * 1e9:.4g} ns is shorter than two {WINDOW * 1e9:g} ns windows")
    gain = gain_db(amplitude, emf)
    last = gain[centres > t[-1] - WINDOW].mean()
    before = gain[(centres > t[-1] - 2 * WINDOW) & (centres <= t[-1] - WINDOW)].mean()
    if abs(last - before) > SETTLED_DB:
        raise MeasureError(f"the tone gain moved {last - before:+.4f} dB between the last two {WINDOW * 1e9:g} ns windows")
    return last


def law(settings, gains):
    """(smallest step, the setting where it starts) of gains against strictly rising settings."""
    settings, gains = np.asarray(settings, float), np.asarray(gains, float)
    if len(settings) < 2 or settings.shape != gains.shape:
        raise MeasureError("a law needs at least two points with one gain each")
    pitch = np.diff(settings)
    if np.any(pitch <= 0):
        raise MeasureError("vctrl does not rise from point to point")
    if np.any(pitch > MAX_PITCH + SLACK):
        raise MeasureError(f"vctrl steps {pitch.max() * 1e3:.4g} mV, more than {MAX_PITCH * 1e3:g} mV")
    steps = np.diff(gains)
    worst = int(np.argmin(steps))
    return steps[worst], settings[worst]


def run(folder):
    points = read(folder / "points.txt", ["point", "vctrl", "ac_db"])
    tone = np.array(read(folder / "tone.txt", ["time", "point", "vout", "emf"]))
    numbers = [round(row[0]) for row in points]
    if numbers != list(range(len(points))) or any(row[0] != number for row, number in zip(points, numbers)):
        raise MeasureError("points.txt does not number its points 0, 1, 2 ... in order")
    gains = []
    for number in numbers:
        rows = tone[tone[:, 1] == number]
        if len(rows) == 0:
            raise MeasureError(f"tone.txt holds no record of point {number}")
        emf = set(rows[:, 3])
        if len(emf) != 1:
            raise MeasureError(f"tone.txt: the EMF of point {number} is not constant")
        gains.append(settled_gain(rows[:, 0], rows[:, 2], emf.pop()))
    if set(np.unique(tone[:, 1]).tolist()) != set(numbers):
        raise MeasureError("tone.txt holds a record of a point that points.txt does not list")
    settings = [row[1] for row in points]
    step, where = law(settings, gains)
    gaps = [row[2] - gain for row, gain in zip(points, gains)]
    return {
        "min_step_db": step,
        "min_step_v": where,
        "gap_db": max(gaps),
        "points": len(points),
        "pitch_mv": (settings[-1] - settings[0]) / (len(settings) - 1) * 1e3,
        "start_v": settings[0],
        "stop_v": settings[-1],
    }


if __name__ == "__main__":
    main(run)
