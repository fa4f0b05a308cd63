"""Settling figures of the gain-control step bench (tb/steps.sp), one corner a run.

The deck writes steps.txt (time, vout, emf: a -50 dBm tone at 2.44 GHz, 1.6 us at 20 ps while vctrl and
the range input move) and events.txt (kind, start, stop, ac_db, one row an event in time order: kind 0
a vctrl step in the high range, three of them; kind 2 a return step, at most one; kind 1 the range
change at equal gain, one; start is where the sources' edges begin, stop the end of the event's window,
ac_db the .ac gain at its final setting). Each event's envelope gain (measure/envelope.py) gives final_db
over the window's last 50 ns and pre_db over the 50 ns before start; it settles at the end of the last
cycle more than 0.5 dB from final_db, and reads its whole window if final_db misses ac_db by over 1 dB
or moved by over 0.1 dB from the 50 ns before.
Figures: step1_ns .. step3_ns, step_max_ns, step_max_index, step1_db .. step3_db (final_db - pre_db),
return_ns and return_db if there is a return step, range_settle_ns, range_excursion_db (the largest
|gain - final_db| after the range change), range_dip_db (that cycle's signed gain - final_db),
range_step_db and range_ac_db.
"""
import numpy as np

from measure.envelope import cycles, gain_db
from measure.table import MeasureError, main, read

F0 = 2.44e9
STEP, RANGE, RETURN = 0, 1, 2
STRETCH = 50e-9
MIN_WINDOW = 100e-9
BAND_DB = 0.5
# the .ac catches a gross miss only; a tail still moving is caught by the drift between the window's
# last two 50 ns stretches
FINAL_TOL_DB = 1.0
DRIFT_DB = 0.1
# events.txt and the record print times to finite precision: a window that ends at the record's end
# may read a fraction of a picosecond past it
SLACK = 1e-12


def events(path):
    """(kind, start, stop, ac_db) of each row, with the counts of each kind checked."""
    rows = read(path, ["kind", "start", "stop", "ac_db"])
    for number, (kind, *_) in enumerate(rows, 1):
        if kind not in (STEP, RANGE, RETURN):
            raise MeasureError(f"{path}: event {number} is of kind {kind:g}, none of 0, 1, 2")
    kinds = [int(row[0]) for row in rows]
    if kinds.count(STEP) != 3:
        raise MeasureError(f"{path}: {kinds.count(STEP)} vctrl steps, not 3")
    if kinds.count(RANGE) != 1:
        raise MeasureError(f"{path}: {kinds.count(RANGE)} range changes, not 1")
    if kinds.count(RETURN) > 1:
        raise MeasureError(f"{path}: {kinds.count(RETURN)} return steps, more than 1")
    return [(kind, *row[1:]) for kind, row in zip(kinds, rows)]


def check_windows(rows, begin, end):
    for number, (_, start, stop, _) in enumerate(rows, 1):
        if start < begin - SLACK or stop > end + SLACK:
            raise MeasureError(f"event {number}: window {start:g} .. {stop:g} s is outside the record {begin:g} .. {end:g} s")
        if stop - start < MIN_WINDOW - SLACK:
            raise MeasureError(f"event {number}: window {start:g} .. {stop:g} s is shorter than {MIN_WINDOW * 1e9:g} ns")
    for number, (before, after) in enumerate(zip(rows, rows[1:]), 2):
        if after[1] < before[2] - SLACK:
            raise MeasureError(f"event {number} starts at {after[1]:g} s, inside the window of event {number - 1}")


def settle(centres, gain, start, stop, ac_db):
    """Settling of one event from the per-cycle gain: seconds, final_db, pre_db and the worst cycle."""
    inside = (centres >= start) & (centres <= stop)
    final_cycles = inside & (centres >= stop - STRETCH)
    pre_cycles = (centres >= start - STRETCH) & (centres < start)
    if not np.any(final_cycles):
        raise MeasureError(f"no whole cycle in the last {STRETCH * 1e9:g} ns before {stop:g} s")
    if not np.any(pre_cycles):
        raise MeasureError(f"no whole cycle in the {STRETCH * 1e9:g} ns before {start:g} s")
    before_final = inside & (centres >= stop - 2 * STRETCH) & (centres < stop - STRETCH)
    if not np.any(before_final):
        raise MeasureError(f"no whole cycle {STRETCH * 1e9:g} to {2 * STRETCH * 1e9:g} ns before {stop:g} s")
    final = float(np.mean(gain[final_cycles]))
    pre = float(np.mean(gain[pre_cycles]))
    drift = final - float(np.mean(gain[before_final]))

    after = inside & (centres > start)
    deviation = gain[after] - final
    outside = np.nonzero(np.abs(deviation) > BAND_DB)[0]
    if abs(final - ac_db) > FINAL_TOL_DB or abs(drift) > DRIFT_DB:
        seconds = stop - start
    elif len(outside) == 0:
        seconds = 0.0
    else:
        seconds = centres[after][outside[-1]] + 0.5 / F0 - start
    worst = int(np.argmax(np.abs(deviation)))
    return {"seconds": seconds, "final_db": final, "pre_db": pre, "dip_db": float(deviation[worst])}


def run(folder):
    table = events(folder / "events.txt")
    rows = read(folder / "steps.txt", ["time", "vout", "emf"])
    emf = {row[2] for row in rows}
    if len(emf) != 1:
        raise MeasureError("steps.txt: the EMF column is not constant")
    emf = emf.pop()
    if not emf > 0:
        raise MeasureError(f"steps.txt: the source EMF {emf:g} V is not positive")
    t = np.array([row[0] for row in rows])
    vout = np.array([row[1] for row in rows])
    check_windows(table, t[0], t[-1])

    centres, amplitude = cycles(t, vout, F0)
    gain = gain_db(amplitude, emf)
    results = [(kind, ac_db, settle(centres, gain, start, stop, ac_db)) for kind, start, stop, ac_db in table]

    # vctrl steps
    figures = {}
    moves = [result for kind, _, result in results if kind == STEP]
    for number, move in enumerate(moves, 1):
        figures[f"step{number}_ns"] = move["seconds"] * 1e9
    slowest = int(np.argmax([move["seconds"] for move in moves]))
    figures["step_max_ns"] = moves[slowest]["seconds"] * 1e9
    figures["step_max_index"] = slowest + 1
    for number, move in enumerate(moves, 1):
        figures[f"step{number}_db"] = move["final_db"] - move["pre_db"]

    # return step
    for kind, _, result in results:
        if kind == RETURN:
            figures["return_ns"] = result["seconds"] * 1e9
            figures["return_db"] = result["final_db"] - result["pre_db"]

    # range change
    [(ac_db, change)] = [(ac_db, result) for kind, ac_db, result in results if kind == RANGE]
    figures["range_settle_ns"] = change["seconds"] * 1e9
    figures["range_excursion_db"] = abs(change["dip_db"])
    figures["range_dip_db"] = change["dip_db"]
    figures["range_step_db"] = change["final_db"] - change["pre_db"]
    figures["range_ac_db"] = ac_db
    return figures


if __name__ == "__main__":
    main(run)
