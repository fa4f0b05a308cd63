"""Largest terminal voltages of the IP's rated transistors at each level of the compression bench (tb/compress.sp).

The deck writes terminals.txt: time, emfpk (the source EMF's peak, which marks the level) and v(net)
for every net on the drain, gate or source of a rated transistor inside barloop. The devices and their
nets are read again here from the run folder's run.sp (measure/terminals.py), so a table that lacks a
net fails. For each level and device the largest |Vgs|, |Vgd| and |Vds| over all of the level's
samples, the step into it included, are compared with the device's ratings (measure.terminals.RATINGS).

    python3 -m measure.stress LEVEL ...

writes stress.csv in the run folder (every level and device) and prints, for each LEVEL in dBm,
worst_ratio_m10 (for -10 dBm): the largest voltage over its rating, and over_limit_m10: how many
devices exceed a rating.
"""
import sys

import numpy as np

from measure.compress import available_dbm
from measure.table import MeasureError, main, read
from measure.terminals import RATINGS, devices

CELL = "barloop"
QUANTITIES = ("vgs", "vgd", "vds")


def largest(t, emf_peak, voltages, found):
    """{level in dBm: {device name: {quantity: largest |V|}}}, levels in the order of the record."""
    emf_peak = np.asarray(emf_peak, float)
    if np.any(emf_peak <= 0):
        raise MeasureError("the EMF column must hold positive peaks")
    starts = np.concatenate([[0], np.nonzero(np.diff(emf_peak))[0] + 1])
    ends = np.concatenate([starts[1:], [len(emf_peak)]])
    result = {}
    for start, end in zip(starts, ends):
        level = round(available_dbm(emf_peak[start]), 2)
        if level in result:
            raise MeasureError(f"the level {level} dBm comes twice")

        def node(net):
            return np.zeros(end - start) if net == "0" else voltages[net][start:end]

        result[level] = {}
        for device in found:
            drain, gate, source = map(node, device.nets)
            result[level][device.name] = {
                "vgs": float(np.max(np.abs(gate - source))),
                "vgd": float(np.max(np.abs(gate - drain))),
                "vds": float(np.max(np.abs(drain - source))),
            }
    return result


def table(found, result):
    """Rows of stress.csv: level, device, model, the three voltages and their ratings."""
    models = {device.name: device.model for device in found}
    rows = []
    for level, each in result.items():
        for name, volts in each.items():
            rating = RATINGS[models[name]]
            rows.append([f"{level:g}", name, models[name], *(f"{volts[q]:.6f}" for q in QUANTITIES), *(f"{rating[q]:g}" for q in QUANTITIES)])
    return rows


def summary(found, result, level):
    """(largest voltage over its rating, devices over a rating) at a level."""
    if level not in result:
        raise MeasureError(f"no level at {level:g} dBm (has {min(result):g} to {max(result):g})")
    models = {device.name: device.model for device in found}
    ratios = {name: max(volts[q] / RATINGS[models[name]][q] for q in QUANTITIES) for name, volts in result[level].items()}
    return max(ratios.values()), sum(ratio > 1 for ratio in ratios.values())


def wanted(argv):
    if not argv:
        raise MeasureError("usage: python3 -m measure.stress LEVEL ...")
    try:
        return [round(float(word), 2) for word in argv]
    except ValueError:
        raise MeasureError(f"levels {argv} are not numbers of dBm") from None


def figure_name(level):
    return f"{'m' if level < 0 else 'p'}{abs(level):g}".replace(".", "p")


def run(folder, levels):
    found = devices(folder / "run.sp", CELL)
    nets = list(dict.fromkeys(net for device in found for net in device.nets if net != "0"))
    columns = ["time", "emfpk"] + [f"v({net})" for net in nets]
    data = np.array(read(folder / "terminals.txt", columns))
    voltages = {net: data[:, 2 + i] for i, net in enumerate(nets)}
    result = largest(data[:, 0], data[:, 1], voltages, found)
    header = ["level_dbm", "device", "model", *QUANTITIES, *(f"{q}_limit" for q in QUANTITIES)]
    (folder / "stress.csv").write_text("\n".join(",".join(row) for row in [header, *table(found, result)]) + "\n")
    figures = {}
    for level in levels:
        ratio, over = summary(found, result, level)
        figures[f"worst_ratio_{figure_name(level)}"] = ratio
        figures[f"over_limit_{figure_name(level)}"] = over
    return figures


if __name__ == "__main__":
    main(lambda folder: run(folder, wanted(sys.argv[1:])))
