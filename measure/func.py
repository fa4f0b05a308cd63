"""Figures of the whole-job transient (tb/func.sp).

The deck writes func.txt (time, vout, emf). The arguments are the three windows, in seconds, over
which each phase's tone gain is averaged, as the deck's sources set the phases:
1 = high range at vctrl = vdd, 2 = high range at vctrl = 0, 3 = low range at vctrl = vdd.
  python3 -m measure.func START1 STOP1 START2 STOP2 START3 STOP3
Figures: gain_max_db (phase 1), gain_min_db (phase 2), span_db (phase 1 minus phase 2),
gain_lo_top_db (phase 3).
"""
import sys

from measure.envelope import window_gain
from measure.table import MeasureError, main, read

F0 = 2.44e9


def windows(argv):
    if len(argv) != 6:
        raise MeasureError("usage: python3 -m measure.func START1 STOP1 START2 STOP2 START3 STOP3")
    try:
        times = [float(word) for word in argv]
    except ValueError:
        raise MeasureError(f"windows {argv} are not numbers of seconds") from None
    pairs = list(zip(times[::2], times[1::2]))
    if any(not 0 <= a < b for a, b in pairs):
        raise MeasureError(f"windows {pairs} are not rising pairs")
    return pairs


def run(folder, pairs):
    rows = read(folder / "func.txt", ["time", "vout", "emf"])
    emf = {row[2] for row in rows}
    if len(emf) != 1:
        raise MeasureError("func.txt: the EMF column is not constant")
    emf = emf.pop()
    t, vout = [row[0] for row in rows], [row[1] for row in rows]
    gain = [window_gain(t, vout, emf, F0, a, b) for a, b in pairs]
    return {"gain_max_db": gain[0], "gain_min_db": gain[1], "span_db": gain[0] - gain[1], "gain_lo_top_db": gain[2]}


if __name__ == "__main__":
    main(lambda folder: run(folder, windows(sys.argv[1:])))
