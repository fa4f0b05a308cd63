"""Rollett stability figures of the stab bench (tb/stab.sp), from ngspice's .sp analysis.

For each setting the deck writes S-parameters of the two-port rfin -> out (50 ohm ports behind bench
DC blocks) from 0.1 to 10 GHz into stab.txt: setting, frequency and the real and imaginary parts of
S11, S21, S12, S22.
  delta = S11 S22 - S12 S21
  K = (1 - |S11|^2 - |S22|^2 + |delta|^2) / (2 |S12 S21|)
Figures: k_min, the least K over every frequency and setting; delta_max, the largest |delta|.
"""
from measure.table import MeasureError, main, read

COLUMNS = ["setting", "frequency", "s11re", "s11im", "s21re", "s21im", "s12re", "s12im", "s22re", "s22im"]


def rollett(s11, s21, s12, s22):
    """(K, |delta|) of one two-port point given as complex S-parameters."""
    delta = s11 * s22 - s12 * s21
    loop = abs(s12 * s21)
    if loop == 0:
        raise MeasureError("S12 S21 is exactly zero: K is undefined")
    return (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * loop), abs(delta)


def figures(points):
    """points: [(s11, s21, s12, s22)] complex. Returns k_min and delta_max."""
    if not points:
        raise MeasureError("no S-parameter points")
    pairs = [rollett(*point) for point in points]
    return {"k_min": min(k for k, _ in pairs), "delta_max": max(d for _, d in pairs)}


def run(folder, settings=4, lowest=0.1e9, highest=10e9):
    rows = read(folder / "stab.txt", COLUMNS)
    seen = {}
    for row in rows:
        seen.setdefault(row[0], []).append(row[1])
    if len(seen) != settings:
        raise MeasureError(f"stab.txt holds {len(seen)} settings, not {settings}")
    for setting, freqs in seen.items():
        if min(freqs) > lowest * 1.001 or max(freqs) < highest * 0.999:
            raise MeasureError(f"setting {setting} covers {min(freqs):.3g}..{max(freqs):.3g} Hz, not 0.1-10 GHz")
    points = [tuple(complex(row[i], row[i + 1]) for i in (2, 4, 6, 8)) for row in rows]
    return figures(points)


if __name__ == "__main__":
    main(run)
