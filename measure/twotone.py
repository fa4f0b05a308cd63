"""Third-order intercept of the two-tone bench (tb/twotone.sp).

The deck steps the available power of two equal tones at F1 and F2 in levels and writes twotone.txt:
time, vout, and emfpk (each tone's source EMF peak at that time). A level is a run of samples with one
EMF peak; its power is each tone's available power, (EMF / 2)^2 / (2 * 50 ohm). A level is read over
its last WINDOW, and the WINDOW before must give an IIP3 within SETTLE_DB of it, or the level did not
settle and the run fails.

The tones, the IM3 products 2 F1 - F2 and 2 F2 - F1, and the midpoints between neighbouring odd-order
products are all multiples of SPACING, and WINDOW is two of its periods, so each of them is a whole
bin two bins from the next. Each window is resampled evenly and weighted by a Hann window, whose
response is zero two bins off, before its spectrum is taken. A rectangular window lets the slow drift
of out after a step leak into the IM3 bins, 70 dB below the tones at the lowest level, and read the
IIP3 10 dB low. The numerical floor is the median of the midpoint bins; each tone and IM3 product must
stand FLOOR_MARGIN_DB above it, and the two tones within TONE_BALANCE_DB of each other.

The IIP3 of a level is Pin + (Pfund - PIM3) / 2, with Pfund and PIM3 the means in dB of both tones and
of both products at out. The IM3 slope is the products' rise in dB over the input's between levels.

Figures: iip3_dbm (at the lowest level), iip3_<level>_dbm for each level (m45 for -45 dBm), im3_slope
(lowest to highest level), im3_slope_<level>_<level> between neighbours, gain_db (the tones' gain at
the lowest level), floor_margin_db (the least of any IM3 product over the floor), settle_db (the
largest window-to-window change of a level's IIP3), first_dbm and last_dbm (the sweep), held_ns (the
shortest time a level held). twotone.csv in the run folder holds each level's amplitudes.
"""
import math
from typing import NamedTuple

import numpy as np

from measure.compress import available_dbm
from measure.stress import figure_name
from measure.table import MeasureError, main, read

F1 = 2.42e9
F2 = 2.46e9
SPACING = 20e6
WINDOW = 2 / SPACING
PRODUCTS = {"f1": F1, "f2": F2, "im3_low": 2 * F1 - F2, "im3_high": 2 * F2 - F1}
MIDPOINTS = [F1 + (k + 0.5) * (F2 - F1) for k in range(-6, 6)]
HIGHEST = max(PRODUCTS.values())
GRID_SAMPLES = 64
STEP = 1 / (HIGHEST * GRID_SAMPLES)
MIN_SAMPLES = 32
FLOOR_MARGIN_DB = 20
TONE_BALANCE_DB = 3
SETTLE_DB = 0.1
MIN_LEVELS = 3


class Level(NamedTuple):
    dbm: float
    emf_peak: float
    amplitudes: dict
    floor: float
    iip3_dbm: float
    settle_db: float
    held: float


def hann(count):
    """Periodic Hann weights, whose spectrum is zero at every whole bin but the nearest."""
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)


def spectrum(t, v, stop, window=WINDOW):
    """({name: amplitude} of PRODUCTS, floor amplitude) over the window that ends at stop."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    periods = {f: f * window for f in [*PRODUCTS.values(), *MIDPOINTS]}
    if broken := [f for f, count in periods.items() if abs(count - round(count)) > 1e-6]:
        raise MeasureError(f"a window of {window * 1e9:g} ns holds no whole number of periods of {broken[0] / 1e9:g} GHz")
    count = int(round(window / STEP))
    step = window / count
    grid = stop - window + (np.arange(count) + 1) * step
    if grid[0] < t[0] - step / 2 or stop > t[-1] + step / 2:
        raise MeasureError(f"the window from {grid[0] * 1e9:.3f} to {stop * 1e9:.3f} ns is not inside the record")

    first = max(np.searchsorted(t, grid[0], "right") - 1, 0)
    last = min(np.searchsorted(t, stop, "left"), len(t) - 1)
    largest = float(np.max(np.diff(t[first:last + 1]))) if last > first else math.inf
    if largest > 1 / (HIGHEST * MIN_SAMPLES):
        raise MeasureError(f"a time step of {largest * 1e12:.3g} ps gives fewer than {MIN_SAMPLES} samples a period of {HIGHEST / 1e9:g} GHz")

    weights = hann(count)
    bins = np.fft.rfft(weights * np.interp(grid, t, v))
    amplitude = 2 * np.abs(bins) / np.sum(weights)
    at = lambda f: float(amplitude[int(round(periods[f]))])
    return {name: at(f) for name, f in PRODUCTS.items()}, float(np.median([at(f) for f in MIDPOINTS]))


def db(amplitude):
    return 20 * math.log10(max(amplitude, 1e-30))


def intercept(level_dbm, amplitudes, floor):
    """Input-referred IIP3 in dBm of available power per tone, from one window's amplitudes."""
    for name, other in (("f1", "f2"), ("f2", "f1")):
        if db(amplitudes[name]) - db(floor) < FLOOR_MARGIN_DB or db(amplitudes[other]) - db(amplitudes[name]) > TONE_BALANCE_DB:
            raise MeasureError(f"at {level_dbm:g} dBm the tone at {PRODUCTS[name] / 1e9:g} GHz is missing: {amplitudes[name]:.3g} V "
                               f"against {amplitudes[other]:.3g} V for the other tone and a floor of {floor:.3g} V")
    for name in ("im3_low", "im3_high"):
        if db(amplitudes[name]) - db(floor) < FLOOR_MARGIN_DB:
            raise MeasureError(f"at {level_dbm:g} dBm the IM3 product at {PRODUCTS[name] / 1e9:g} GHz, {amplitudes[name]:.3g} V, "
                               f"is not {FLOOR_MARGIN_DB} dB above the numerical floor of {floor:.3g} V")
    return level_dbm + (fundamental_db(amplitudes) - product_db(amplitudes)) / 2


def fundamental_db(amplitudes):
    return (db(amplitudes["f1"]) + db(amplitudes["f2"])) / 2


def product_db(amplitudes):
    return (db(amplitudes["im3_low"]) + db(amplitudes["im3_high"])) / 2


def levels(t, vout, emf_peak):
    """[Level] in the order of the record."""
    t, vout, emf_peak = (np.asarray(column, float) for column in (t, vout, emf_peak))
    if t.ndim != 1 or not t.shape == vout.shape == emf_peak.shape or len(t) < 2:
        raise MeasureError("a record needs matching time, vout and EMF columns")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not rise monotonically")
    if np.any(emf_peak <= 0):
        raise MeasureError("the EMF column must hold one positive peak for every sample")

    starts = np.concatenate([[0], np.nonzero(np.diff(emf_peak))[0] + 1])
    ends = np.concatenate([starts[1:], [len(t)]])
    found = []
    for start, end in zip(starts, ends):
        level = round(available_dbm(emf_peak[start]), 2)
        stop = t[end - 1]
        held = stop - t[start]
        if held < 2 * WINDOW - 1.5 * STEP:
            raise MeasureError(f"the level {level:.2f} dBm holds {held * 1e9:.2f} ns, less than two windows of {WINDOW * 1e9:g} ns")
        amplitudes, floor = spectrum(t, vout, stop)
        iip3 = intercept(level, amplitudes, floor)
        before = intercept(level, *spectrum(t, vout, stop - WINDOW))
        if abs(iip3 - before) > SETTLE_DB:
            raise MeasureError(f"the level {level:.2f} dBm did not settle: its IIP3 moved {iip3 - before:+.3f} dB between its last two windows")
        found.append(Level(level, float(emf_peak[start]), amplitudes, floor, iip3, abs(iip3 - before), held))

    if len(found) < MIN_LEVELS:
        raise MeasureError(f"the record holds {len(found)} levels, fewer than {MIN_LEVELS}")
    if any(later.dbm <= earlier.dbm for earlier, later in zip(found, found[1:])):
        raise MeasureError("the levels do not rise")
    return found


def slope(first, second):
    """Rise of the IM3 products in dB over the input's between two levels."""
    return (product_db(second.amplitudes) - product_db(first.amplitudes)) / (second.dbm - first.dbm)


def run(folder):
    rows = read(folder / "twotone.txt", ["time", "vout", "emfpk"])
    found = levels(*zip(*rows))
    names = list(PRODUCTS)
    lines = ["level_dbm," + ",".join(f"{name}_v" for name in names) + ",floor_v,iip3_dbm,settle_db"]
    lines += [f"{level.dbm:.2f}," + ",".join(f"{level.amplitudes[name]:.6e}" for name in names)
              + f",{level.floor:.3e},{level.iip3_dbm:.4f},{level.settle_db:.4f}" for level in found]
    (folder / "twotone.csv").write_text("\n".join(lines) + "\n")

    lowest = found[0]
    figures = {"iip3_dbm": lowest.iip3_dbm}
    figures.update({f"iip3_{figure_name(level.dbm)}_dbm": level.iip3_dbm for level in found})
    figures["im3_slope"] = slope(found[0], found[-1])
    figures.update({f"im3_slope_{figure_name(a.dbm)}_{figure_name(b.dbm)}": slope(a, b) for a, b in zip(found, found[1:])})
    figures["gain_db"] = fundamental_db(lowest.amplitudes) - db(lowest.emf_peak / 2)
    figures["floor_margin_db"] = min(db(level.amplitudes[name]) - db(level.floor) for level in found for name in ("im3_low", "im3_high"))
    figures["settle_db"] = max(level.settle_db for level in found)
    figures["first_dbm"], figures["last_dbm"] = found[0].dbm, found[-1].dbm
    figures["held_ns"] = min(level.held for level in found) * 1e9
    return figures


if __name__ == "__main__":
    main(run)
