"""Wake-up figures of the wake bench (tb/wake.sp), one gain setting a run.

The deck writes wake.txt (time, vout, ven, emf: a -50 dBm tone at 2.44 GHz, en rising at 20 ns with a
1 ns edge) and ac.txt (the same deck's .ac at 2.44 GHz and the same setting, en high: vre, vim for an
EMF of 1 V); the corner's supply comes from SIGNOFF_VDD. Figures: t_us, final_db (the envelope's gain
over the record's last 50 ns), ac_db, and gap_db = ac_db - final_db, which measure/envelope.py allows
up to 0.3 dB. A run whose envelope has not settled by the end of a record that ends less than 2 us
after en fails, since it can't tell whether the wake meets the rows.
"""
from measure.envelope import rising_crossing, wake
from measure.gain import gain_db
from measure.table import MeasureError, main, read, supply

F0 = 2.44e9
# the rows' limit: a record that ends sooner after en can't show a wake that misses it
ROW_US = 2.0


def run(folder):
    rows = read(folder / "wake.txt", ["time", "vout", "ven", "emf"])
    ac = read(folder / "ac.txt", ["vre", "vim"])
    if len(ac) != 1:
        raise MeasureError(f"ac.txt holds {len(ac)} points, not one")
    emf = {row[3] for row in rows}
    if len(emf) != 1:
        raise MeasureError("wake.txt: the EMF column is not constant")
    t, vout, ven = zip(*[(row[0], row[1], row[2]) for row in rows])
    vdd = supply()
    figures = wake(t, vout, ven, emf.pop(), F0, vdd, gain_db(*ac[0]))
    after_en_us = (t[-1] - rising_crossing(t, ven, vdd / 2)) * 1e6
    if not figures.pop("settled") and after_en_us < ROW_US:
        raise MeasureError(f"the envelope has not settled {after_en_us:.3g} us after en, and the record ends "
                           f"before the rows' {ROW_US:g} us")
    figures["gap_db"] = figures["ac_db"] - figures["final_db"]
    return figures


if __name__ == "__main__":
    main(run)
