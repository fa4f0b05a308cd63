"""Wake-up figures of the wake bench (tb/wake.sp).

For each end of the high range (setting 1: vctrl = vdd; setting 0: vctrl = 0) the deck writes
wake_<s>.txt (time, vout, ven, emf: a -40 dBm tone at 2.44 GHz, en rising at 0.1 us with a 1 ns edge)
and ac_<s>.txt (the same deck's .ac at 2.44 GHz and the same setting, en high: vre, vim for an EMF of
1 V); the corner's supply comes from SIGNOFF_VDD. Figures: t_us (the worse setting), and for each setting s
t_us_s, final_db_s, ac_db_s; final_db and ac_db of the worse setting.
"""
from measure.envelope import wake
from measure.gain import gain_db
from measure.table import MeasureError, main, read, supply

F0 = 2.44e9


def run(folder):
    vdd = supply()
    found = {}
    for setting in (1, 0):
        rows = read(folder / f"wake_{setting}.txt", ["time", "vout", "ven", "emf"])
        ac = read(folder / f"ac_{setting}.txt", ["vre", "vim"])
        if len(ac) != 1:
            raise MeasureError(f"ac_{setting}.txt holds {len(ac)} points, not one")
        emf = {row[3] for row in rows}
        if len(emf) != 1:
            raise MeasureError(f"wake_{setting}.txt: the EMF column is not constant")
        t, vout, ven = zip(*[(row[0], row[1], row[2]) for row in rows])
        found[setting] = wake(t, vout, ven, emf.pop(), F0, vdd, gain_db(*ac[0]))
    worst = max(found, key=lambda s: found[s]["t_us"])
    figures = {f"{name}_{s}": value for s, each in found.items() for name, value in each.items()}
    figures.update(found[worst])
    return figures


if __name__ == "__main__":
    main(run)
