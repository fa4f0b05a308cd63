import math
import shutil

import numpy as np
import pytest

from conftest import write_table as write_blocks

from measure.table import MeasureError
from model import bench, fit

UT = fit.thermal_voltage(27)


def write_table(path, names, rows):
    lines = []
    for row in rows:
        lines.append(" ".join(f"{name:>16}" for name in names))
        lines.append(" ".join(f"{value:16.9e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


# GAIN COMPARISON

def reference_table(offset_db=0.0):
    return [(rng, k * 1.8 / 32, 10.0 + k * 0.5 + offset_db) for rng in (1, 0) for k in range(33)]


def write_model(path, table, errors):
    rows = [f"{int(rng)} {vctl:.6f} {db + errors.get(i, 0.0):.6f} 3.0 -5.0" for i, (rng, vctl, db) in enumerate(table)]
    path.write_text("\n".join(rows) + "\n")


def test_compare_separates_table_points_from_points_between(tmp_path):
    table = reference_table()
    write_model(tmp_path / "m.txt", table, {4: -0.1, 33 + 7: 0.3})
    assert bench.compare(table, tmp_path / "m.txt") == pytest.approx((0.1, 0.3), abs=1e-5)


def test_compare_picks_the_largest_in_both_orders(tmp_path):
    table = reference_table()
    write_model(tmp_path / "a.txt", table, {2: 0.2, 10: -0.4})
    write_model(tmp_path / "b.txt", table, {2: -0.4, 10: 0.2})
    assert bench.compare(table, tmp_path / "a.txt")[0] == pytest.approx(0.4, abs=1e-5)
    assert bench.compare(table, tmp_path / "b.txt")[0] == pytest.approx(0.4, abs=1e-5)


def test_compare_rejects_a_short_or_shifted_or_garbled_model(tmp_path):
    table = reference_table()
    write_model(tmp_path / "m.txt", table[:-1], {})
    with pytest.raises(MeasureError):
        bench.compare(table, tmp_path / "m.txt")
    shifted = [(rng, vctl + 0.01, db) for rng, vctl, db in table]
    write_model(tmp_path / "s.txt", shifted, {})
    with pytest.raises(MeasureError):
        bench.compare(table, tmp_path / "s.txt")
    (tmp_path / "g.txt").write_text("1 0.0 nan 3.0 -5.0\n")
    with pytest.raises(MeasureError):
        bench.compare(table[:1], tmp_path / "g.txt")


# WAKE-UP FIT

def test_wake_fit_finds_delay_and_time_constant(tmp_path):
    time = np.arange(0, 2e-6, 1e-9)
    t_en, delay, tau = 100.5e-9, 40e-9, 60e-9
    ven = np.where(time > t_en, 1.8, 0.0)
    current = 1e-9 + 4e-3 * np.clip(1 - np.exp(-(time - t_en - delay) / tau), 0, None) * (time > t_en + delay)
    write_table(tmp_path / "wake.txt", ["time", "ven", "isupply"], np.column_stack([time, ven, current]))
    got_delay, got_tau, i_on, i_off = bench.wake_fit(tmp_path / "wake.txt")
    assert got_tau == pytest.approx(tau, rel=0.03)
    assert got_delay == pytest.approx(delay, abs=3e-9)
    assert i_on == pytest.approx(4e-3, rel=1e-3)
    assert i_off == pytest.approx(1e-9, rel=1e-3)


def test_wake_fit_fails_when_en_never_rises(tmp_path):
    time = np.arange(0, 1e-6, 1e-9)
    write_table(tmp_path / "wake.txt", ["time", "ven", "isupply"],
                np.column_stack([time, np.zeros_like(time), np.full_like(time, 1e-3)]))
    with pytest.raises(MeasureError):
        bench.wake_fit(tmp_path / "wake.txt")


# CHANNEL LAW AND CIRCUIT FIT

def test_inversion_law_limits():
    volts = np.array([0.2, 2.7])
    f, share = fit.inversion(volts, 0.7, 0.0, UT)
    n = fit.slope_factor(0.0)
    assert f[1] == pytest.approx(2.0, rel=1e-4)
    assert share[1] == pytest.approx(1.0, abs=1e-4)
    # weak inversion falls by e for each n UT below threshold
    f_low, _ = fit.inversion(np.array([-0.3, -0.3 - n * UT]), 0.7, 0.0, UT)
    assert f_low[0] / f_low[1] == pytest.approx(math.e, rel=0.01)


def test_long_segment_is_a_conductance_with_a_third_of_its_capacitance_when_short():
    # far in strong inversion gamma is small and g gamma coth(gamma) = g + jw C / 3
    volts = np.array([2.9])
    cap = 2e-12
    line = fit.long_segment(volts, [math.log(20.0), 0.9, 0.0, fit.capacitance_code(cap)], UT)[0]
    plain = fit.short_segment(volts, [math.log(20.0), 0.9, 0.0, -700.0], UT)[0]
    assert line.real == pytest.approx(plain, rel=1e-4)
    assert line.imag == pytest.approx(fit.OMEGA * cap / 3, rel=1e-3)
    assert fit.line_capacitance(fit.capacitance_code(cap)) == pytest.approx(cap)


CONSTANTS = dict(voc=-1.2 + 3.6j, zd1=110 + 108j, a0=-0.58 + 2.76j, gm=0.018 + 0.0034j, ys2=0.0024 - 7e-6j,
                 y0=-1e-5 + 0.0019j, y1=3.7e-4 + 0.0019j, rw=2.55, yoff=1e-4 + 0.0023j, cgc=7.15e-12, ut=UT)
LAW = {"ma": [math.log(0.025), 1.30, -0.9, math.log(0.58)],
       "mbl": [math.log(0.018), 0.98, -1.0, fit.capacitance_code(1.4e-12)],
       "mb": [math.log(0.23), 1.32, -30.0, math.log(1e-3)]}


def synthetic_runs(folder, constants=CONSTANTS):
    """stage1.txt and stage2.txt that the fit's own circuit equations would give."""
    p = constants
    names = ["rng", "vctl", "a2_re", "a2_im", "yin_re", "yin_im", "yext_re", "yext_im"]
    rows = []
    for rng in (1, 0):
        for k in range(33):
            v = k * 1.8 / 32
            y = fit.channel(np.array([v]), rng, LAW, p["ut"])[0]
            ych = 1 / (1 / y + 1 / (1j * fit.OMEGA * p["cgc"]))
            yext = 1 / (p["rw"] + 1 / (p["yoff"] + ych))
            a2 = p["a0"] / (1 + p["gm"] / (p["ys2"] + yext))
            yin = p["y0"] + p["y1"] * a2 / p["a0"]
            rows.append([rng, v, a2.real, a2.imag, yin.real, yin.imag, yext.real, yext.imag])
    write_table(folder / "stage2.txt", names, rows)
    (folder / "stage1.txt").write_text(
        f" frequency voc_re voc_im\n 2.44e9 {p['voc'].real:.9e} {p['voc'].imag:.9e}\n"
        f" frequency zd1_re zd1_im\n 2.44e9 {p['zd1'].real:.9e} {p['zd1'].imag:.9e}\n")


def test_fit_recovers_a_known_circuit(tmp_path):
    synthetic_runs(tmp_path)
    constants, law, report = fit.fit(tmp_path / "stage1.txt", tmp_path / "stage2.txt", 27)
    assert abs(constants["gm"] - CONSTANTS["gm"]) < 1e-3 * abs(CONSTANTS["gm"])
    assert abs(constants["a0"] - CONSTANTS["a0"]) < 1e-3 * abs(CONSTANTS["a0"])
    assert constants["cgc"] == pytest.approx(CONSTANTS["cgc"], rel=0.02)
    assert report[0]["between"] < 0.05 and report[1]["between"] < 0.05
    volts = np.linspace(0, 1.8, 65)
    for rng in (1, 0):
        error = fit.gain_db(volts, rng, constants, law) - fit.gain_db(volts, rng, CONSTANTS, LAW)
        assert np.max(np.abs(error)) < 0.05


def test_fit_fails_on_a_short_sweep(tmp_path):
    synthetic_runs(tmp_path)
    lines = (tmp_path / "stage2.txt").read_text().splitlines()
    (tmp_path / "stage2.txt").write_text("\n".join(lines[:-2]) + "\n")
    with pytest.raises(MeasureError):
        fit.fit(tmp_path / "stage1.txt", tmp_path / "stage2.txt", 27)


def test_fit_fails_without_the_impedance_run(tmp_path):
    synthetic_runs(tmp_path)
    lines = (tmp_path / "stage1.txt").read_text().splitlines()
    (tmp_path / "stage1.txt").write_text("\n".join(lines[:2]) + "\n")
    with pytest.raises(MeasureError):
        fit.fit(tmp_path / "stage1.txt", tmp_path / "stage2.txt", 27)


def test_src_path_resistance_is_read_from_the_netlist(tmp_path):
    (tmp_path / "core.sp").write_text(".subckt src_path near far vss\nRa near mid 0.5\nCa mid vss 20f\n"
                                      "Rb mid far 2.05\n.ends src_path\n")
    assert fit.src_path_ohm(tmp_path / "core.sp") == pytest.approx(2.55)
    (tmp_path / "none.sp").write_text(".subckt other a b\nR1 a b 1\n.ends other\n")
    with pytest.raises(MeasureError):
        fit.src_path_ohm(tmp_path / "none.sp")


# THE MODEL IN ICARUS

def known_model(folder, law=LAW):
    """Parameters of the circuit above, IIP3 -4 dBm at minimum gain, wake 30 ns + 50 ns."""
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    values = bench.parameters(CONSTANTS, law, 1.5, 0.02,
                              {"hi_top": -20.0, "hi_bottom": -6.0, "lo_top": -12.0, "lo_bottom": -4.0},
                              (30e-9, 50e-9, 4e-3, 1e-9), 1.8)
    bench.write_parameters(folder / "fit_params.svh", values)


def test_model_two_tone_iip3_and_table(tmp_path):
    known_model(tmp_path)
    table = [(rng, k * 1.8 / 32, float(fit.gain_db(np.array([k * 1.8 / 32]), rng, CONSTANTS, LAW)[0]))
             for rng in (1, 0) for k in range(33)]
    bench.write_points(tmp_path, table[::2], table)
    figures = bench.simulate(tmp_path)
    assert figures["model_iip3_dbm"] == pytest.approx(-4.0, abs=0.1)
    assert figures["model_wake_us"] == pytest.approx((30e-9 + 50e-9 * math.log(1 / (1 - 10 ** -0.05))) * 1e6,
                                                     abs=0.002)
    assert figures["model_i_off_ua"] == pytest.approx(1e-3, rel=1e-3)
    assert bench.compare(table, tmp_path / "model_gain.txt")[0] < 0.001


def test_model_testbench_fails_on_a_gain_outside_its_table(tmp_path):
    known_model(tmp_path)
    points = [(rng, k * 1.8 / 32, 0.0) for rng in (1, 0) for k in range(33)]
    bench.write_points(tmp_path, [(1, 0.0, 40.0), (1, 1.8, 41.0)], points)
    with pytest.raises(bench.RunError):
        bench.simulate(tmp_path)


def test_model_testbench_fails_without_its_table(tmp_path):
    known_model(tmp_path)
    points = [(rng, k * 1.8 / 32, 0.0) for rng in (1, 0) for k in range(33)]
    bench.write_points(tmp_path, [(1, 0.0, 12.0), (1, 1.8, 27.0)], points)
    (tmp_path / "table.txt").write_text("1 0.0 twelve\n")
    with pytest.raises(bench.RunError):
        bench.simulate(tmp_path)


# RANGE HANDOVER

def law_table(law=LAW):
    return [(rng, k * 1.8 / 32, float(fit.gain_db(np.array([k * 1.8 / 32]), rng, CONSTANTS, law)[0]))
            for rng in (1, 0) for k in range(33)]


def known_vctrl(rng, target_db):
    lower, upper = 0.0, 1.8
    for _ in range(40):
        middle = 0.5 * (lower + upper)
        if fit.gain_db(np.array([middle]), rng, CONSTANTS, LAW)[0] < target_db:
            lower = middle
        else:
            upper = middle
    return 0.5 * (lower + upper)


def test_model_handover_finds_equal_gain_in_both_ranges(tmp_path):
    known_model(tmp_path)
    table = law_table()
    bench.write_points(tmp_path, table[::2], table)
    figures = bench.simulate(tmp_path)
    target = float(fit.gain_db(np.array([1.8]), 0, CONSTANTS, LAW)[0]) - 1.0
    assert figures["model_handover_db"] == pytest.approx(target, abs=0.001)
    assert figures["model_handover_lo_v"] == pytest.approx(known_vctrl(0, target), abs=1e-3)
    assert figures["model_handover_hi_v"] == pytest.approx(known_vctrl(1, target), abs=1e-3)
    assert bench.handover_settings(figures, 1.8) == (figures["model_handover_lo_v"], figures["model_handover_hi_v"])


def test_model_handover_fails_when_the_high_range_misses_the_gain(tmp_path):
    # both high-range segments nearly off: the high range stays near the shared bottom gain
    weak = dict(LAW, mb=[math.log(1e-9)] + LAW["mb"][1:], mbl=[math.log(1e-9)] + LAW["mbl"][1:])
    known_model(tmp_path, weak)
    table = law_table(weak)
    bench.write_points(tmp_path, table[::2], table)
    with pytest.raises(bench.RunError, match="outside the high range"):
        bench.simulate(tmp_path)


def write_handover(path, rows):
    """handover.txt as the deck writes it, from rows (range, vctrl, gain dB) at a phase of 2 rad."""
    table = [[2.44e9, rng, vctl, 0.5 * 10 ** (db / 20) * math.cos(2.0), 0.5 * 10 ** (db / 20) * math.sin(2.0)]
             for rng, vctl, db in rows]
    write_blocks(path, ["frequency", "rng", "vctl", "vre", "vim"], table, blocks=len(table))


@pytest.mark.parametrize("lo_db, hi_db", [(19.0, 19.25), (19.25, 19.0)])
def test_handover_step_of_known_gains(tmp_path, lo_db, hi_db):
    write_handover(tmp_path / "handover.txt", [(0, 1.649240, lo_db), (1, 0.994180, hi_db)])
    figures = bench.handover(tmp_path / "handover.txt", 1.649240, 0.994180)
    assert figures["handover_lo_db"] == pytest.approx(lo_db, abs=1e-6)
    assert figures["handover_hi_db"] == pytest.approx(hi_db, abs=1e-6)
    assert figures["handover_step_db"] == pytest.approx(0.25, abs=1e-6)
    assert figures["handover_lo_v"] == 1.649240 and figures["handover_hi_v"] == 0.994180


def test_handover_fails_on_a_missing_or_garbled_run(tmp_path):
    path = tmp_path / "handover.txt"
    with pytest.raises(MeasureError):
        bench.handover(path, 1.6, 1.0)
    for rows in ([(0, 1.6, 19.0)], [(1, 1.0, 19.0), (0, 1.6, 19.0)], [(0, 1.6, 19.0), (1, 1.1, 19.0)],
                 [(0, 1.6, 19.0), (0, 1.0, 19.0)]):
        write_handover(path, rows)
        with pytest.raises(MeasureError):
            bench.handover(path, 1.6, 1.0)
    write_handover(path, [(0, 1.6, 19.0), (1, 1.0, 19.0)])
    lines = path.read_text().splitlines()
    lines[-1] = lines[-1].rsplit(" ", 1)[0] + " 4.05e+0x"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        bench.handover(path, 1.6, 1.0)


def test_handover_needs_both_model_settings():
    with pytest.raises(bench.RunError):
        bench.handover_settings({"model_handover_lo_v": 1.6, "model_handover_db": 19.0}, 1.8)
    with pytest.raises(bench.RunError):
        bench.handover_settings({"model_handover_lo_v": 1.6, "model_handover_hi_v": -1.0}, 1.8)
