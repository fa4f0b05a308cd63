"""Frequency curves of the freq bench (tb/freq.sp): S11, gain and noise figure from 1 to 4 GHz.

For each setting s (1: range high, vctrl = vdd, the maximum gain; 0: range low, vctrl = 0, the
minimum gain) the deck writes ac_<s>.txt (frequency and the real and imaginary parts of v(out) and
v(rfin) for a source EMF of 1 V) and noise_<s>.txt (frequency and inoise_spectrum, with a noiseless
50 ohm source), both on the same grid. Gain, S11 and NF follow measure.gain, measure.s11 and
measure.noise. Figures, for each setting s:
  gain_db_s, s11_db_s, nf_db_s     at 2.44 GHz
  peak_db_s, peak_ghz_s            the highest gain and its frequency
  bw_lo_ghz_s, bw_hi_ghz_s         where the gain crosses 3 dB under its peak, either side of it
  match_lo_ghz_s, match_hi_ghz_s   where S11 crosses -10 dB, either side of its least value
  nf_min_db_s, nf_min_ghz_s        the least noise figure and its frequency
The run fails if a setting or 2.44 GHz is missing, the two files' grids differ, the grid does not
span 1 to 4 GHz, or a curve does not cross its level inside the grid.
"""
import numpy as np

from measure.gain import gain_db
from measure.noise import nf_db
from measure.s11 import s11_db
from measure.table import MeasureError, main, read

F0 = 2.44e9
LOWEST, HIGHEST = 1e9, 4e9
SETTINGS = (1, 0)


def curves(ac_rows, noise_rows):
    """(frequency, gain dB, S11 dB, NF dB) arrays of one setting from its ac and noise rows."""
    freq = np.array([row[0] for row in ac_rows])
    if len(freq) < 3 or np.any(np.diff(freq) <= 0):
        raise MeasureError("the ac frequencies do not rise over at least three points")
    if freq[0] > LOWEST * (1 + 1e-9) or freq[-1] < HIGHEST * (1 - 1e-9):
        raise MeasureError(f"the grid covers {freq[0]:.4g}..{freq[-1]:.4g} Hz, not 1 to 4 GHz")
    noise_freq = np.array([row[0] for row in noise_rows])
    if noise_freq.shape != freq.shape or np.any(np.abs(noise_freq - freq) > 1e-9 * freq):
        raise MeasureError("the noise grid differs from the ac grid")
    gain = np.array([gain_db(vre, vim) for _, vre, vim, _, _ in ac_rows])
    s11 = np.array([s11_db(rre, rim) for _, _, _, rre, rim in ac_rows])
    nf = np.array([nf_db(inoise) for _, inoise in noise_rows])
    return freq, gain, s11, nf


def crossing(freq, values, level, start, step):
    """Frequency where values cross level, walking from index start by step (+1 or -1)."""
    i = start
    while 0 <= i + step < len(values):
        a, b = values[i], values[i + step]
        if (a - level) * (b - level) <= 0 and a != b:
            return freq[i] + (level - a) * (freq[i + step] - freq[i]) / (b - a)
        i += step
    side = "above" if step > 0 else "below"
    raise MeasureError(f"the curve does not cross {level:g} dB {side} {freq[start] / 1e9:.4g} GHz inside the grid")


def at(freq, values, target):
    near = np.nonzero(np.abs(freq - target) <= 1e-6 * target)[0]
    if len(near) != 1:
        raise MeasureError(f"the grid holds {len(near)} points at {target / 1e9:g} GHz, not one")
    return float(values[near[0]])


def figures(setting, freq, gain, s11, nf):
    peak = int(np.argmax(gain))
    best = int(np.argmin(s11))
    quiet = int(np.argmin(nf))
    if s11[best] >= -10:
        raise MeasureError(f"S11 never goes under -10 dB (least {s11[best]:.3g} dB)")
    level = gain[peak] - 3
    return {
        f"gain_db_{setting}": at(freq, gain, F0),
        f"s11_db_{setting}": at(freq, s11, F0),
        f"nf_db_{setting}": at(freq, nf, F0),
        f"peak_db_{setting}": float(gain[peak]),
        f"peak_ghz_{setting}": freq[peak] / 1e9,
        f"bw_lo_ghz_{setting}": crossing(freq, gain, level, peak, -1) / 1e9,
        f"bw_hi_ghz_{setting}": crossing(freq, gain, level, peak, 1) / 1e9,
        f"match_lo_ghz_{setting}": crossing(freq, s11, -10, best, -1) / 1e9,
        f"match_hi_ghz_{setting}": crossing(freq, s11, -10, best, 1) / 1e9,
        f"nf_min_db_{setting}": float(nf[quiet]),
        f"nf_min_ghz_{setting}": freq[quiet] / 1e9,
    }


def load(folder):
    """{setting: (frequency, gain dB, S11 dB, NF dB)} from a freq run folder."""
    found = {}
    for setting in SETTINGS:
        ac = read(folder / f"ac_{setting}.txt", ["frequency", "vre", "vim", "rre", "rim"])
        noise = read(folder / f"noise_{setting}.txt", ["frequency", "inoise_spectrum"])
        found[setting] = curves(ac, noise)
    return found


def run(folder):
    result = {}
    for setting, curve in load(folder).items():
        result.update(figures(setting, *curve))
    return result


if __name__ == "__main__":
    main(run)
