"""Gain-curve figures of the gain bench (tb/gain.sp).

The deck sweeps vctrl from 0 to vdd in vdd/32 steps in each range (33 points, each range ending
exactly at vdd) with one .ac point at 2.44 GHz, then reruns both ends of both ranges. It writes
gain.txt: rng (1 high, 0 low), vctl, pass (0 sweep, 1 rerun), and the real and imaginary parts of
v(out) for a source EMF of 1 V. Gain is 20 log10(|v(out)| / 0.5): over the available source voltage.

Figures:
  max_db       gain at range high, vctrl = vdd (the specification's maximum gain)
  span_db      highest minus lowest gain over both ranges
  overlap_db   overlap of the two ranges' gain intervals (negative: a gap)
  floor_db     largest change of an end point when rerun: the deck's repeatability floor
  min_step_db  smallest step as vctrl rises within either range; a step within the floor counts as 0
  min_step_raw_db  the same before the floor is applied
  window_hi_v, window_lo_v   vctrl from 10 % to 90 % of the range's own gain span (linear between points)
  slope_hi_db_per_v, slope_lo_db_per_v   steepest rise between adjacent points of the range
The run fails if the floor exceeds 1e-4 dB, if a range lacks a point or a rerun, or if vctrl does not
rise in even steps from 0 to the range's end.
"""
import math

from measure.table import MeasureError, main, read

POINTS = 33
FLOOR_LIMIT_DB = 1e-4


def gain_db(re, im):
    magnitude = math.hypot(re, im)
    if magnitude <= 0:
        raise MeasureError("an output of exactly zero has no gain in dB")
    return 20 * math.log10(magnitude / 0.5)


def curves(rows):
    """{range: [(vctl, dB)] in sweep order}, {range: {vctl: [rerun dB]}} from rows (rng, vctl, pass, dB)."""
    sweep, rerun = {}, {}
    for rng, vctl, kind, db in rows:
        if rng not in (0.0, 1.0) or kind not in (0.0, 1.0):
            raise MeasureError(f"row with range {rng} and pass {kind}: each must be 0 or 1")
        if kind == 0:
            sweep.setdefault(int(rng), []).append((vctl, db))
        else:
            rerun.setdefault(int(rng), {}).setdefault(vctl, []).append(db)
    return sweep, rerun


def law(points):
    """(window in V, peak slope in dB/V) of one range's sweep [(vctrl, dB)], vctrl rising.

    The window runs from the first crossing of 10 % of the range's span above its lowest gain to the
    last crossing of 90 %, so a curve that dips back through a level counts its widest extent.
    """
    dbs = [db for _, db in points]
    low, high = min(dbs), max(dbs)
    if not high > low:
        raise MeasureError("a flat range has no 10-90 % window")
    slope = max((b - a) / (v2 - v1) for (v1, a), (v2, b) in zip(points, points[1:]))

    def crossings(level):
        found = []
        for (v1, a), (v2, b) in zip(points, points[1:]):
            if (a - level) * (b - level) <= 0 and a != b:
                found.append(v1 + (level - a) * (v2 - v1) / (b - a))
        return found

    lower = crossings(low + 0.1 * (high - low))
    upper = crossings(low + 0.9 * (high - low))
    if not lower or not upper:
        raise MeasureError("the range never crosses 10 % or 90 % of its span")
    return max(upper) - min(lower), slope


def figures(rows):
    sweep, rerun = curves(rows)
    for rng in (0, 1):
        points = sweep.get(rng, [])
        if len(points) != POINTS:
            raise MeasureError(f"range {rng}: {len(points)} sweep points, not {POINTS}")
        volts = [v for v, _ in points]
        step = volts[-1] / (POINTS - 1)
        if volts[0] != 0 or step <= 0 or any(abs(b - a - step) > 1e-6 * volts[-1] for a, b in zip(volts, volts[1:])):
            raise MeasureError(f"range {rng}: vctrl does not rise in even steps from 0 ({volts[0]} .. {volts[-1]})")
    floor = 0.0
    for rng in (0, 1):
        first = dict(sweep[rng])
        for end in (sweep[rng][0][0], sweep[rng][-1][0]):
            again = rerun.get(rng, {}).get(end)
            if not again:
                raise MeasureError(f"range {rng}: no rerun of the end point vctrl = {end}")
            floor = max(floor, *(abs(db - first[end]) for db in again))
    if floor > FLOOR_LIMIT_DB:
        raise MeasureError(f"repeatability floor {floor:.3g} dB is above {FLOOR_LIMIT_DB} dB")
    raw = min(b - a for rng in (0, 1) for (_, a), (_, b) in zip(sweep[rng], sweep[rng][1:]))
    floored = min(0.0 if abs(b - a) <= floor else b - a for rng in (0, 1) for (_, a), (_, b) in zip(sweep[rng], sweep[rng][1:]))
    hi = [db for _, db in sweep[1]]
    lo = [db for _, db in sweep[0]]
    window_hi, slope_hi = law(sweep[1])
    window_lo, slope_lo = law(sweep[0])
    return {
        "max_db": sweep[1][-1][1],
        "span_db": max(hi + lo) - min(hi + lo),
        "overlap_db": min(max(hi), max(lo)) - max(min(hi), min(lo)),
        "floor_db": floor,
        "min_step_db": floored,
        "min_step_raw_db": raw,
        "window_hi_v": window_hi,
        "slope_hi_db_per_v": slope_hi,
        "window_lo_v": window_lo,
        "slope_lo_db_per_v": slope_lo,
    }


def run(folder):
    rows = read(folder / "gain.txt", ["rng", "vctl", "pass", "vre", "vim"])
    return figures([(rng, vctl, kind, gain_db(re, im)) for rng, vctl, kind, re, im in rows])


if __name__ == "__main__":
    main(run)
