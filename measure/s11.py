"""Worst input reflection of the s11 bench (tb/s11.sp).

The deck drives rfin from a 1 V EMF through the 50 ohm source and writes s11.txt: setting, frequency
and the real and imaginary parts of v(rfin). With the reference impedance equal to the source's,
S11 = 2 v(rfin) / EMF - 1. Figure: worst_db, the largest 20 log10 |S11| over every frequency from
2.40 to 2.48 GHz and every setting; the run fails if the band is not covered or a setting is missing.
"""
import math

from measure.table import MeasureError, main, read


def s11_db(vre, vim, emf=1.0):
    s = complex(2 * vre / emf - 1, 2 * vim / emf)
    if abs(s) == 0:
        return -math.inf
    return 20 * math.log10(abs(s))


def run(folder, settings=18, low=2.40e9, high=2.48e9):
    rows = read(folder / "s11.txt", ["setting", "frequency", "vre", "vim"])
    seen = {}
    for setting, f, _, _ in rows:
        seen.setdefault(setting, []).append(f)
    if len(seen) != settings:
        raise MeasureError(f"s11.txt holds {len(seen)} settings, not {settings}")
    for setting, freqs in seen.items():
        if min(freqs) > low * (1 + 1e-9) or max(freqs) < high * (1 - 1e-9):
            raise MeasureError(f"setting {setting} covers {min(freqs):.4g}..{max(freqs):.4g} Hz, not the band")
    return {"worst_db": max(s11_db(vre, vim) for _, _, vre, vim in rows)}


if __name__ == "__main__":
    main(run)
