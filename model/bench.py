"""The model bench: block runs at the corner, the fit, the model's run in Icarus and its comparison.

Run by signoff as a command bench (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_TEMP and
SIGNOFF_VDD set). It prints, as "name = value":
  gain_err_db          largest |model - transistors| of the gain at 2.44 GHz over vctrl in both ranges
  gain_err_table_db    the same at the table's points (every second point of the fit runs)
  gain_err_between_db  the same at the points between them
  iip3_dbm             IIP3 at minimum gain from the model's two-tone run
  handover_step_db     |high - low| of the transistors' gain at the model's handover vctrl in each range
and the model's own figures. The transistors' gain is the gain bench's deck (tb/gain.sp), run here
at the same corner. The handover is where the model's gain in each range is 1 dB under the low
range's top; the transistors' gain there comes from tb/model_handover.sp on the same netlist. IIP3
comes from single-tone compression runs (tb/compress.sp) at the top of each range and at the bottom,
which both ranges share, as the input 1 dB compression point plus 9.6 dB, which holds for a
memoryless cubic.
"""
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from measure import compress
from measure.gain import gain_db
from measure.noise import nf_db
from measure.table import MeasureError, read
from model import fit, spice
from model.spice import RunError

ROOT = Path(__file__).resolve().parent.parent
IIP3_OVER_P1DB_DB = 9.6
WORKERS = 4
# Both ranges' bottoms are one state (every segment off), so one run serves both.
SETTINGS = {"hi_top": (1, 1), "lo_top": (0, 1), "bottom": (0, 0)}
# The compression deck's sweep in 2 dB steps, without the device-stress nets of the largest-input sweep
COMPRESS_EDITS = [(".param pfirst=-45 plast=-5 pstep=1 cycles=24", ".param pfirst=-45 plast=-5 pstep=2 cycles=24"),
                  ("shell PYTHONPATH=$ROOT python3 -m measure.terminals run.sp barloop terminals.sp\n", ""),
                  ("source terminals.sp\nremcirc\nsave out amp $terminals", "save out amp"),
                  ("wrdata terminals.txt emfpk $terminals\n", "")]


def corner():
    try:
        return float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise RunError("SIGNOFF_TEMP and SIGNOFF_VDD must be numbers") from error


def transistor_table(path):
    """[(range, vctrl, dB)] of the gain deck's sweep (the reruns left out)."""
    rows = read(path, ["rng", "vctl", "pass", "vre", "vim"])
    table = [(rng, vctl, gain_db(re, im)) for rng, vctl, kind, re, im in rows if kind == 0]
    if len(table) != 66:
        raise MeasureError(f"{path}: {len(table)} sweep points, not 66")
    return table


def noise_fit(path, constants, law):
    """(NF_F1, NF_F2) of F = F1 + F2 |1 + GM Zs|^2 from the noise figure at the four range ends."""
    rows = read(path, ["rng", "vctl", "inoise_spectrum"])
    if len(rows) != 4:
        raise MeasureError(f"{path}: {len(rows)} noise points, not 4")
    factor = np.array([10 ** (nf_db(inoise) / 10) for _, _, inoise in rows])
    loss = np.array([abs(stage2_loss(vctrl, rng, constants, law)) ** 2 for rng, vctrl, _ in rows])
    (f1, f2), *_ = np.linalg.lstsq(np.column_stack([np.ones(4), loss]), factor, rcond=None)
    return f1, f2


def stage2_loss(vctrl, high, p, law):
    """1 + GM Zs at one setting."""
    return 1 + p["gm"] * fit.source_impedance(fit.channel(np.array([vctrl]), high, law, p["ut"])[0], p)


def wake_fit(path):
    """(delay, time constant, current on, current off) of the supply current after en's 50 % crossing.

    ln(1 - I / I_end) is fitted with a line over the approach from 10 % to 90 % of the final current.
    """
    rows = np.array(read(path, ["time", "ven", "isupply"]))
    time, ven, current = rows.T
    high = np.flatnonzero(ven > ven.max() / 2)
    if len(high) == 0 or high[0] == 0:
        raise MeasureError(f"{path}: en never rises")
    t_en = time[high[0]]
    before = (time < t_en - 10e-9) & (time > t_en - 60e-9)
    if not np.any(before):
        raise MeasureError(f"{path}: no power-down stretch before en rises")
    i_off = current[before].mean()
    i_on = current[-1]
    share = (current - i_off) / (i_on - i_off)
    window = (time > t_en) & (share > 0.1) & (share < 0.9)
    if np.count_nonzero(window) < 5:
        raise MeasureError(f"{path}: fewer than 5 samples in the supply current's approach")
    slope, intercept = np.polyfit(time[window] - t_en, np.log(1 - share[window]), 1)
    if not slope < 0:
        raise MeasureError(f"{path}: the supply current does not settle")
    tau = -1 / slope
    return max(intercept * tau, 0.0), tau, i_on, i_off


def iip3_at(folder, header, netlist, name, rng, top):
    work = spice.run("compress.sp", folder / name, header, netlist,
                     replace=[(".param rng=1 ctl=1", f".param rng={rng} ctl={top}")] + COMPRESS_EDITS)
    return compress.run(work)["ip1db_dbm"] + IIP3_OVER_P1DB_DB


def parameters(constants, law, f1, f2, iip3, wake, vdd):
    p, c = constants, lambda z: (z.real, z.imag)
    values = {}
    for name in ("voc", "zd1", "a0", "gm", "ys2", "y0", "y1", "yoff"):
        values[f"{name.upper()}_RE"], values[f"{name.upper()}_IM"] = c(p[name])
    values.update(RW=p["rw"], CGC=p["cgc"], UT=p["ut"])
    for segment in ("ma", "mb"):
        log_beta, vt, n_code, log_theta = law[segment]
        values.update({f"{segment.upper()}_BETA": math.exp(log_beta), f"{segment.upper()}_VT": vt,
                       f"{segment.upper()}_N": fit.slope_factor(n_code),
                       f"{segment.upper()}_THETA": math.exp(max(log_theta, -700.0))})
    log_beta, vt, n_code, cap_code = law["mbl"]
    values.update(MBL_BETA=math.exp(log_beta), MBL_VT=vt, MBL_N=fit.slope_factor(n_code),
                  MBL_CAP=fit.line_capacitance(cap_code))
    values.update(NF_F1=f1, NF_F2=f2, IIP3_HI_TOP=iip3["hi_top"], IIP3_HI_BOTTOM=iip3["hi_bottom"],
                  IIP3_LO_TOP=iip3["lo_top"], IIP3_LO_BOTTOM=iip3["lo_bottom"],
                  WAKE_DELAY=wake[0], WAKE_TAU=wake[1], I_ON=wake[2], I_OFF=wake[3], VDD=vdd)
    return values


def write_parameters(path, values):
    lines = [f"  .{name}({value:.12e})" for name, value in values.items()]
    Path(path).write_text("// generated by model/bench.py from this corner's block runs\n" + ",\n".join(lines) + "\n")


def write_points(folder, fit_table, table):
    """table.txt, the block runs' gain at the fit's points, and points.txt, where the model is asked."""
    (folder / "table.txt").write_text("".join(f"{int(rng)} {vctl:.6f} {db:.6f}\n" for rng, vctl, db in fit_table))
    (folder / "points.txt").write_text("".join(f"{int(rng)} {vctl:.6f}\n" for rng, vctl, _ in table))


def simulate(folder):
    binary = folder / "barloop_tb.vvp"
    compile_step = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(binary),
                                   str(ROOT / "model" / "barloop.sv"), str(ROOT / "model" / "barloop_tb.sv")],
                                  capture_output=True, text=True)
    if compile_step.returncode != 0:
        raise RunError("iverilog failed:\n" + compile_step.stdout + compile_step.stderr)
    run = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True)
    (folder / "icarus.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "testbench passed" not in run.stdout:
        raise RunError("the model's testbench failed:\n" + run.stdout + run.stderr)
    figures = {}
    for line in run.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name.strip()] = float(value)
    return figures


def handover_settings(figures, vdd):
    """(low, high) vctrl of the model's handover from its testbench's figures."""
    settings = []
    for end in ("lo", "hi"):
        value = figures.get(f"model_handover_{end}_v")
        if value is None or not 0 <= value <= vdd:
            raise RunError(f"the model's handover vctrl in the {end} range is {value}, not within 0 .. {vdd} V")
        settings.append(value)
    return tuple(settings)


def handover(path, lo_v, hi_v):
    """The transistors' gain at the two handover settings and the step between them.

    path is the handover deck's handover.txt: one .ac point in the low range, then one in the high.
    """
    rows = read(path, ["rng", "vctl", "vre", "vim"])
    if [rng for rng, *_ in rows] != [0, 1]:
        raise MeasureError(f"{path}: ranges {[rng for rng, *_ in rows]}, not one low point then one high")
    for (rng, vctl, _, _), want in zip(rows, (lo_v, hi_v)):
        if abs(vctl - want) > 1e-6:
            raise MeasureError(f"{path}: range {int(rng)} ran at {vctl} V, not the model's {want} V")
    lo_db, hi_db = (gain_db(re, im) for _, _, re, im in rows)
    return {"handover_lo_v": lo_v, "handover_hi_v": hi_v, "handover_lo_db": lo_db, "handover_hi_db": hi_db,
            "handover_step_db": abs(hi_db - lo_db)}


def compare(table, model_path):
    """(largest error at the table's points, largest between them) in dB."""
    model = read_model(model_path)
    if len(model) != len(table):
        raise MeasureError(f"{model_path}: {len(model)} points for a table of {len(table)}")
    table_error, between_error = 0.0, 0.0
    for index, ((rng, vctl, db), (m_rng, m_vctl, m_db, _, _)) in enumerate(zip(table, model)):
        if rng != m_rng or abs(vctl - m_vctl) > 1e-6:
            raise MeasureError(f"{model_path}: point {index} is at range {m_rng}, {m_vctl} V, not {rng}, {vctl} V")
        error = abs(m_db - db)
        if (index % 33) % 2 == 0:
            table_error = max(table_error, error)
        else:
            between_error = max(between_error, error)
    return table_error, between_error


def read_model(path):
    """Rows (range, vctrl, gain dB, NF dB, IIP3 dBm) of the testbench's model_gain.txt."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if len(words) != 5:
            raise MeasureError(f"{path}:{number}: {len(words)} fields, not 5")
        values = [float(word) for word in words]
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: a field is not finite")
        rows.append(values)
    return rows


def main():
    # trial steps of the fit may overflow; every law it keeps is checked to be finite
    np.seterr(all="ignore")
    header, netlist, folder = spice.environment()
    temp, vdd = corner()

    # the three compression runs take about 40 s each and the rest 17 s together, so four side by side
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        compressions = {name: pool.submit(iip3_at, folder, header, netlist, name, rng, top)
                        for name, (rng, top) in SETTINGS.items()}
        blocks = [pool.submit(spice.run, deck, folder, header, netlist)
                  for deck in ("model_stage1.sp", "model_stage2.sp", "model_noise.sp", "model_wake.sp", "gain.sp")]
        stage1, stage2, noise, wake, reference = [run.result() for run in blocks]
        iip3 = {name: run.result() for name, run in compressions.items()}
    iip3["hi_bottom"] = iip3["lo_bottom"] = iip3.pop("bottom")

    constants, law, report = fit.fit(stage1 / "stage1.txt", stage2 / "stage2.txt", temp)
    f1, f2 = noise_fit(noise / "noise.txt", constants, law)
    wake_parameters = wake_fit(wake / "wake.txt")
    write_parameters(folder / "fit_params.svh", parameters(constants, law, f1, f2, iip3, wake_parameters, vdd))

    table = transistor_table(reference / "gain.txt")
    write_points(folder, report[1]["points"] + report[0]["points"], table)
    figures = simulate(folder)
    table_error, between_error = compare(table, folder / "model_gain.txt")

    lo_v, hi_v = handover_settings(figures, vdd)
    step = spice.run("model_handover.sp", folder, header, netlist,
                     replace=[(".param lo_v=0 hi_v=0", f".param lo_v={lo_v:.6f} hi_v={hi_v:.6f}")])
    transistors = handover(step / "handover.txt", lo_v, hi_v)

    print(f"gain_err_db = {max(table_error, between_error):.4f}")
    print(f"gain_err_table_db = {table_error:.4f}")
    print(f"gain_err_between_db = {between_error:.4f}")
    print(f"iip3_dbm = {figures['model_iip3_dbm']:.3f}")
    for name in ("hi_top", "hi_bottom", "lo_top", "lo_bottom"):
        print(f"iip3_{name}_dbm = {iip3[name]:.3f}")
    print(f"fit_err_low_db = {report[0]['between']:.4f}")
    print(f"fit_err_high_db = {report[1]['between']:.4f}")
    print(f"model_wake_us = {figures['model_wake_us']:.4f}")
    print(f"model_i_on_ma = {figures['model_i_on_ma']:.4f}")
    print(f"model_i_off_ua = {figures['model_i_off_ua']:.4f}")
    top = [row for row in read_model(folder / "model_gain.txt") if row[0] == 1 and abs(row[1] - vdd) < 1e-6]
    print(f"model_gain_max_db = {top[0][2]:.4f}")
    print(f"model_nf_max_gain_db = {top[0][3]:.4f}")
    print(f"model_handover_db = {figures['model_handover_db']:.4f}")
    for name in ("handover_lo_v", "handover_hi_v"):
        print(f"{name} = {transistors[name]:.6f}")
    for name in ("handover_lo_db", "handover_hi_db", "handover_step_db"):
        print(f"{name} = {transistors[name]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, RunError, KeyError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
