"""Noise figure of the noise bench (tb/noise.sp), from ngspice's .noise.

The source resistor is noiseless (noisy=0), so all of ngspice's input-referred noise inoise (V/rtHz,
referred to the source EMF) is the amplifier's own. The source's noise at the standard 290 K is
4 k 290 R, hence F = 1 + inoise^2 / (4 k 290 R) and NF = 10 log10 F. The deck writes noise.txt:
frequency and inoise_spectrum at 2.44 GHz.
"""
import math

from measure.table import MeasureError, main, read

BOLTZMANN = 1.380649e-23
T0 = 290.0
F0 = 2.44e9


def nf_db(inoise, r_source=50.0):
    """Noise figure in dB from the input-referred noise density (V/rtHz) at the source EMF."""
    if not inoise >= 0 or not r_source > 0:
        raise MeasureError(f"inoise {inoise} V/rtHz with a {r_source} ohm source has no noise figure")
    return 10 * math.log10(1 + inoise**2 / (4 * BOLTZMANN * T0 * r_source))


def shares(text):
    """{noise source: share of the output noise power} from ngspice's integrated-noise print.

    ngspice writes the rms output noise of each source as onoise_total<source> = V, with sub-terms
    (.id, .1overf, _thermal, ...) beside each device's total; the totals of whole devices are kept:
    a MOS's line ends in its model instance (.msky130_...), a resistor's in its element (.r...).
    """
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition("=")
        name = name.strip()
        if name.startswith("onoise_total"):
            values[name] = float(value)
    total = values.pop("onoise_total", None)
    if not total:
        raise MeasureError("the contributions hold no onoise_total")
    whole = {name: v for name, v in values.items()
             if name.rsplit(".", 1)[-1].startswith("msky130") or
             (name.startswith("onoise_total_") and not name.endswith(("_thermal", "_1overf", "_shot")))}
    return {name.replace("onoise_total", "", 1).lstrip("._"): (v / total) ** 2 for name, v in whole.items()}


def run(folder):
    rows = read(folder / "noise.txt", ["frequency", "inoise_spectrum"])
    near = [inoise for f, inoise in rows if abs(f - F0) <= 1e-6 * F0]
    if len(near) != 1:
        raise MeasureError(f"noise.txt holds {len(near)} points at 2.44 GHz, not one")
    contrib = folder / "contrib.txt"
    if not contrib.is_file():
        raise MeasureError(f"{contrib}: no such file")
    for name, share in sorted(shares(contrib.read_text()).items(), key=lambda item: -item[1])[:8]:
        print(f"noise share {100 * share:5.1f} %  {name}")
    return {"nf_db": nf_db(near[0])}


if __name__ == "__main__":
    main(run)
