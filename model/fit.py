"""Parameters of the real-number model (model/barloop.sv) from block runs at one corner.

The gain is the circuit's equation at 2.44 GHz, in complex phasors per volt of source EMF:

  G = VOC A2 / (1 + ZD1 Yin2) / 0.5             stage 1 as a Norton source at d1, loaded by stage 2
  A2 = A0 / (1 + GM Zs),  Yin2 = Y0 + Y1 A2 / A0   stage 2 (GM is gm3 + jw Cgs3)
  Zs = 1 / (YS2 + Yext),  Yext = 1 / (RW + 1 / (YOFF + Ych))   Rs || the src path and branch
  Ych = 1 / (1 / g + 1 / (jw CGC))                the channel in series with Cgc

The channel admittance g follows a smooth law through weak and strong inversion for each segment,
  f(v) = 2 n UT ln(1 + e^x) / (1 + e^-x),  x = (v - VT) / (2 n UT)
which is v - VT in strong inversion and falls as e^((v - VT) / (n UT)) in weak inversion. A short
segment conducts beta f / (1 + theta f) (theta: mobility loss and series resistance). The long
segment (MBL, L 3 um) is a distributed RC line at 2.44 GHz: with g_l = beta f and its channel's gate
capacitance C s(v), s the inversion share 1 / (1 + e^-x), it conducts g_l gamma coth(gamma),
gamma = sqrt(jw C s / g_l). The high range is MBL plus MB; the low range is MA.

Stage 2's three constants come from a linear least-squares fit of A2 against the measured src-path
impedance, stage 1's from its own Norton run, YOFF from the branch at vctrl = 0 and CGC from the
high range at vctrl = vdd. The law's parameters are fitted by Levenberg-Marquardt to the gain that
the block runs give together, on every second vctrl point of each range (the table's points); the
points between them are left for the comparison.
"""
import math
import re
from pathlib import Path

import numpy as np

from measure.table import MeasureError, read

F0 = 2.44e9
OMEGA = 2 * math.pi * F0
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
N_SPAN = 3.0
G_FLOOR = 3e-6  # S: below it a point's gain hardly depends on the channel
CAP_LOW, CAP_HIGH = 0.1e-12, 10e-12  # F: bounds of the long segment's channel capacitance
ROOT = Path(__file__).resolve().parent.parent


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def src_path_ohm(path=ROOT / "ip" / "barloop_core.sp"):
    """Series resistance of barloop_core.sp's src_path subcircuit (its wire and counted vias)."""
    text = Path(path).read_text()
    found = re.search(r"^\.subckt src_path .*?^\.ends", text, re.MULTILINE | re.DOTALL)
    if not found:
        raise MeasureError(f"{path}: no src_path subcircuit")
    values = re.findall(r"^R\S*\s+\S+\s+\S+\s+([0-9.eE+-]+)\s*$", found.group(0), re.MULTILINE)
    if not values:
        raise MeasureError(f"{path}: src_path holds no resistor")
    return sum(float(value) for value in values)


# CHANNEL LAW

def line_capacitance(cap_code):
    """The long segment's channel capacitance from its fitting code: CAP_LOW to CAP_HIGH, log-spaced."""
    share = 1 / (1 + math.exp(min(-cap_code, 700.0)))
    return CAP_LOW * (CAP_HIGH / CAP_LOW) ** share


def capacitance_code(cap):
    share = math.log(cap / CAP_LOW) / math.log(CAP_HIGH / CAP_LOW)
    return math.log(share / (1 - share))


def slope_factor(n_code):
    """n from its fitting code: 1 to 1 + N_SPAN."""
    return 1 + N_SPAN / (1 + math.exp(min(-n_code, 700.0)))


def inversion(v, vt, n_code, ut):
    n = slope_factor(n_code)
    x = np.clip((v - vt) / (2 * n * ut), -200, 200)
    share = 1 / (1 + np.exp(-x))
    return 2 * n * ut * np.logaddexp(0, x) * share, share


def short_segment(v, params, ut):
    log_beta, vt, n_code, log_theta = params
    f, _ = inversion(v, vt, n_code, ut)
    return np.exp(log_beta) * f / (1 + np.exp(log_theta) * f)


def long_segment(v, params, ut):
    log_beta, vt, n_code, cap_code = params
    f, share = inversion(v, vt, n_code, ut)
    g = np.exp(log_beta) * f + 1e-15
    gamma = np.sqrt(1j * OMEGA * line_capacitance(cap_code) * share / g)
    return g * gamma / np.tanh(gamma)


def channel(v, high, law, ut):
    v = np.asarray(v, float)
    if high:
        return long_segment(v, law["mbl"], ut) + short_segment(v, law["mb"], ut)
    return short_segment(v, law["ma"], ut) + 0j


# CIRCUIT

def gain(v, high, p, law):
    """Complex gain per volt of source EMF over half of it (the available voltage)."""
    return gain_of_channel(channel(v, high, law, p["ut"]), p)


def source_impedance(g, p):
    """Zs of stage 2 for the channel admittance g."""
    ych = 1 / (1 / g + 1 / (1j * OMEGA * p["cgc"]))
    yext = 1 / (p["rw"] + 1 / (p["yoff"] + ych))
    return 1 / (p["ys2"] + yext)


def gain_of_channel(g, p):
    a2 = p["a0"] / (1 + p["gm"] * source_impedance(g, p))
    yin2 = p["y0"] + p["y1"] * a2 / p["a0"]
    return p["voc"] * a2 / (1 + p["zd1"] * yin2) / 0.5


def gain_db(v, high, p, law):
    return 20 * np.log10(np.abs(gain(v, high, p, law)))


# LEVENBERG-MARQUARDT

def least_squares(residual, start, iterations=300):
    """Parameters that minimise |residual(P)|^2, from start; damped Gauss-Newton, numerical Jacobian."""
    params = np.array(start, float)
    r = residual(params)
    cost = r @ r
    damping = 1e-2
    for _ in range(iterations):
        jacobian = np.empty((len(r), len(params)))
        for j in range(len(params)):
            step = np.zeros_like(params)
            step[j] = 1e-6 * max(1.0, abs(params[j]))
            jacobian[:, j] = (residual(params + step) - r) / step[j]
        normal = jacobian.T @ jacobian
        grad = jacobian.T @ r
        while True:
            trial = params + np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -grad)
            r_trial = residual(trial)
            cost_trial = r_trial @ r_trial
            if cost_trial < cost:
                break
            damping *= 4
            if damping > 1e9:
                return params, cost
        done = cost - cost_trial < 1e-12 * cost
        params, r, cost = trial, r_trial, cost_trial
        damping = max(damping / 3, 1e-9)
        if done:
            break
    return params, cost


# BLOCK RUNS

def norton(path):
    """(VOC, ZD1) from tb/model_stage1.sp's stage1.txt: two blocks, open-circuit d1 then d1's impedance."""
    blocks = [[]]
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "frequency" and blocks[-1]:
            blocks.append([])
        blocks[-1].append(line)
    if len(blocks) != 2:
        raise MeasureError(f"{path}: {len(blocks)} blocks, not the open-circuit and impedance runs")
    values = []
    for block, names in zip(blocks, (["voc_re", "voc_im"], ["zd1_re", "zd1_im"])):
        scratch = Path(path).with_suffix(".part")
        scratch.write_text("\n".join(block) + "\n")
        rows = read(scratch, names)
        scratch.unlink()
        if len(rows) != 1:
            raise MeasureError(f"{path}: {len(rows)} rows in a one-point run")
        values.append(complex(*rows[0]))
    return values


def stage2_points(path):
    """Arrays rng, vctl, A2, Yin2, Yext from tb/model_stage2.sp's stage2.txt."""
    rows = np.array(read(path, ["rng", "vctl", "a2_re", "a2_im", "yin_re", "yin_im", "yext_re", "yext_im"]))
    return (rows[:, 0], rows[:, 1], rows[:, 2] + 1j * rows[:, 3], rows[:, 4] + 1j * rows[:, 5],
            rows[:, 6] + 1j * rows[:, 7])


def fit(stage1_txt, stage2_txt, temp_c, points=33):
    """(circuit constants, law, report) of one corner; report[range] holds the fit's errors and its table."""
    voc, zd1 = norton(stage1_txt)
    rng, vctl, a2, yin2, yext = stage2_points(stage2_txt)
    for high in (1, 0):
        volts = vctl[rng == high]
        if len(volts) != points or np.any(np.diff(volts) <= 0) or volts[0] != 0:
            raise MeasureError(f"range {high}: the sweep needs {points} rising points from 0")

    # stage 2: A2 (a + q Z') = 1 + p Z', linear in a, q, p
    zp = 1 / yext
    a, q, p = np.linalg.lstsq(np.column_stack([a2, a2 * zp, -zp]), np.ones_like(a2), rcond=None)[0]
    a0, gm, ys2 = 1 / a, (q - a * p) / a, p
    y0, y1 = np.linalg.lstsq(np.column_stack([np.ones_like(a2), a2 / a0]), yin2, rcond=None)[0]

    # branch: off admittance, Cgc from the strong-on end of the high range
    rw = src_path_ohm()
    high_points = np.flatnonzero(rng == 1)
    yoff = 1 / (1 / yext[high_points[0]] - rw)
    zon = 1 / (1 / (1 / yext[high_points[-1]] - rw) - yoff)
    if not zon.imag < 0:
        raise MeasureError("the high range's strong-on branch is not capacitive: no Cgc")
    cgc = -1 / (OMEGA * zon.imag)

    constants = dict(voc=voc, zd1=zd1, a0=a0, gm=gm, ys2=ys2, y0=y0, y1=y1, rw=rw, yoff=yoff, cgc=cgc,
                     ut=thermal_voltage(temp_c))
    blocks_db = 20 * np.log10(np.abs(voc * a2 / (1 + zd1 * yin2) / 0.5))

    law, report = {}, {}
    for high, names in ((0, ["ma"]), (1, ["mbl", "mb"])):
        mask = rng == high
        volts, target = vctl[mask], blocks_db[mask]
        table = np.arange(len(volts)) % 2 == 0
        conductance = np.array([conductance_for(db, constants) for db in target])
        conducting = table & (conductance > G_FLOOR)

        def split(flat):
            return {name: flat[4 * i:4 * i + 4] for i, name in enumerate(names)}

        def gain_error(flat):
            return gain_db(volts[table], high, constants, split(flat)) - target[table]

        def conductance_error(flat):
            y = np.abs(channel(volts[conducting], high, split(flat), constants["ut"]))
            return np.log(y + 1e-30) - np.log(conductance[conducting])

        # each start is fitted to the gain, and to the conductance that gives each point's gain with
        # and without a refit to the gain; the law with the least largest error on the table is kept
        best = None
        for start in law_start(volts, conductance, high, constants):
            by_conductance, _ = least_squares(conductance_error, np.concatenate(start))
            for params in (least_squares(gain_error, np.concatenate(start))[0], by_conductance,
                           least_squares(gain_error, by_conductance)[0]):
                worst = np.max(np.abs(gain_error(params)))
                if np.isfinite(worst) and (best is None or worst < best[1]):
                    best = (params, worst)
        if best is None:
            raise MeasureError(f"range {high}: no start of the law's fit converged")
        law.update(split(best[0]))
        error = gain_db(volts, high, constants, law) - target
        report[high] = dict(table=float(np.max(np.abs(error[table]))), between=float(np.max(np.abs(error[~table]))),
                            points=[(high, float(v), float(db)) for v, db in zip(volts[table], target[table])])
    return constants, law, report


def law_start(volts, g, high, constants):
    """Starting points for the law's fit, from the conductance that gives each point's gain."""
    slope = (g[-1] - g[-2]) / (volts[-1] - volts[-2])
    if not slope > 0:
        raise MeasureError("the channel's conductance does not rise at the top of the range")

    def reaching(share):
        return float(volts[np.argmax(g >= share * g[-1])])

    if not high:
        return [[[math.log(slope * scale), reaching(share), n_code, math.log(0.5)]]
                for scale in (1.5, 3.0) for share in (0.05, 0.15) for n_code in (-1.6, 0.0)]
    return [[[math.log(slope * scale), reaching(0.02), n_code, capacitance_code(cap)],
             [math.log(slope * 1.5), reaching(share), -1.6, math.log(0.3)]]
            for scale in (0.05, 0.15) for share in (0.2, 0.4) for cap in (0.7e-12, 2e-12) for n_code in (-1.6, 0.5)]


def conductance_for(target_db, constants):
    """The real channel conductance that gives target_db."""
    def level(g):
        return 20 * math.log10(abs(gain_of_channel(g, constants)))
    lo, hi = -12.0, 2.0
    if target_db <= level(10 ** lo):
        return 10 ** lo
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if level(10 ** mid) < target_db else (lo, mid)
    return 10 ** lo
