"""Supply figures of the power and pd benches (tb/power.sp, tb/pd.sp), from transients.

The deck writes supply.txt: time; ivdd, the current through the 0 V meter into the IP's vdd pin; iiref,
the current through the 0 V meter into the IP's iref pin (both positive into the IP); and, for the
power bench, i1 (stage 1's current, the branch current of Ls's inductance) and i2 (stage 2's current,
the drop across its estimated ground-wire resistance over that resistance). Means are time averages
(trapezoidal) over the last LAST seconds of the record; SIGNOFF_VDD gives the corner's supply.
  python3 -m measure.power power LAST:  p_mw = vdd (I(vdd pin) + I(iref pin)), ivdd_ma, iiref_ua, i1_ma, i2_ma
  python3 -m measure.power pd LAST:     i_ua = I(vdd pin) + I(iref pin), ivdd_ua, iiref_ua
"""
import sys

import numpy as np

from measure.table import MeasureError, main, read, supply


def mean(t, y, start, stop):
    """Time average of y over [start, stop], which must lie inside the record."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    if not (t[0] <= start < stop <= t[-1] * (1 + 1e-12)):
        raise MeasureError(f"window {start:g}..{stop:g} s is not inside the record {t[0]:g}..{t[-1]:g} s")
    inside = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(grid, t, y)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2 / (stop - start))


def power(folder, last):
    vdd = supply()
    t, ivdd, iiref, i1, i2 = zip(*read(folder / "supply.txt", ["time", "ivdd", "iiref", "i1", "i2"]))
    start, stop = t[-1] - last, t[-1]
    a, b = mean(t, ivdd, start, stop), mean(t, iiref, start, stop)
    return {"p_mw": vdd * (a + b) * 1e3, "ivdd_ma": a * 1e3, "iiref_ua": b * 1e6,
            "i1_ma": mean(t, i1, start, stop) * 1e3, "i2_ma": mean(t, i2, start, stop) * 1e3}


def pd(folder, last):
    t, ivdd, iiref = zip(*read(folder / "supply.txt", ["time", "ivdd", "iiref"]))
    start, stop = t[-1] - last, t[-1]
    a, b = mean(t, ivdd, start, stop), mean(t, iiref, start, stop)
    return {"i_ua": (a + b) * 1e6, "ivdd_ua": a * 1e6, "iiref_ua": b * 1e6}


def command(argv):
    kinds = {"power": power, "pd": pd}
    if len(argv) != 2 or argv[0] not in kinds:
        raise MeasureError("usage: python3 -m measure.power power|pd LAST_SECONDS")
    try:
        last = float(argv[1])
    except ValueError:
        raise MeasureError(f"window {argv[1]!r} is not a number of seconds") from None
    if not last > 0:
        raise MeasureError(f"window {last} s is not positive")
    return lambda folder: kinds[argv[0]](folder, last)


if __name__ == "__main__":
    main(lambda folder: command(sys.argv[1:])(folder))
