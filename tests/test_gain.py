import math

import pytest

from conftest import write_table
from measure import gain
from measure.table import MeasureError

VDD = 1.8


def rows(hi, lo, reruns=None):
    """Rows (rng, vctl, pass, dB) of a sweep of 33 points a range, with reruns of the four end points."""
    out = [(1.0, k * VDD / 32, 0.0, db) for k, db in enumerate(hi)]
    out += [(0.0, k * VDD / 32, 0.0, db) for k, db in enumerate(lo)]
    reruns = reruns or {}
    for rng, curve in ((0, lo), (1, hi)):
        for k in (0, 32):
            out.append((float(rng), k * VDD / 32, 1.0, curve[k] + reruns.get((rng, k), 0.0)))
    return out


def line(a, b):
    return [a + (b - a) * k / 32 for k in range(33)]


def test_known_curves():
    fig = gain.figures(rows(line(-5, 20), line(-5, 5)))
    assert fig["max_db"] == pytest.approx(20)
    assert fig["span_db"] == pytest.approx(25)
    assert fig["overlap_db"] == pytest.approx(10)
    assert fig["min_step_db"] == pytest.approx(10 / 32)
    assert fig["floor_db"] == 0


def test_max_is_the_high_range_top_not_the_largest_gain():
    fig = gain.figures(rows(line(-5, 12), line(-5, 20)))
    assert fig["max_db"] == pytest.approx(12)
    assert fig["span_db"] == pytest.approx(25)


@pytest.mark.parametrize("where", ["hi_early", "hi_late", "lo_early", "lo_late"])
def test_a_dip_of_a_hundredth_of_a_db_fails_in_either_range_and_place(where):
    hi, lo = line(-5, 20), line(-5, 5)
    curve, k = {"hi_early": (hi, 3), "hi_late": (hi, 29), "lo_early": (lo, 3), "lo_late": (lo, 29)}[where]
    curve[k] = curve[k - 1] - 0.01
    fig = gain.figures(rows(hi, lo))
    assert fig["min_step_db"] == pytest.approx(-0.01, abs=1e-9)
    assert fig["min_step_raw_db"] == pytest.approx(-0.01, abs=1e-9)


def test_noise_inside_the_floor_counts_as_flat():
    hi = [-5 + (1e-7 if k % 2 else -1e-7) for k in range(33)]
    lo = list(hi)
    fig = gain.figures(rows(hi, lo, reruns={(1, 32): 2.5e-7}))
    assert fig["floor_db"] == pytest.approx(2.5e-7)
    assert fig["min_step_db"] == 0
    assert fig["min_step_raw_db"] == pytest.approx(-2e-7)


def test_overlap_is_symmetric_and_shows_a_gap():
    a = gain.figures(rows(line(0, 20), line(2, 8)))
    b = gain.figures(rows(line(2, 8), line(0, 20)))
    assert a["overlap_db"] == pytest.approx(6) and b["overlap_db"] == pytest.approx(6)
    gap = gain.figures(rows(line(10, 20), line(0, 8)))
    assert gap["overlap_db"] == pytest.approx(-2)


def test_a_floor_above_1e_4_db_fails():
    with pytest.raises(MeasureError):
        gain.figures(rows(line(0, 20), line(0, 8), reruns={(0, 0): 2e-4}))


def test_missing_point_rerun_or_uneven_steps_fail():
    good = rows(line(0, 20), line(0, 8))
    with pytest.raises(MeasureError):
        gain.figures(good[:10] + good[11:])
    with pytest.raises(MeasureError):
        gain.figures(good[:-1])
    uneven = [(r, v * (1.01 if 0 < v < VDD else 1), p, db) for r, v, p, db in good]
    with pytest.raises(MeasureError):
        gain.figures(uneven)


def test_gain_db_is_over_the_available_voltage():
    assert gain.gain_db(1.0, 0.0) == pytest.approx(20 * math.log10(2))
    assert gain.gain_db(0.0, -0.5) == pytest.approx(0.0)
    with pytest.raises(MeasureError):
        gain.gain_db(0.0, 0.0)


def test_run_reads_the_deck_file(tmp_path):
    hi, lo = line(-5, 20), line(-5, 5)
    amp = lambda db: 0.5 * 10 ** (db / 20)
    table = [[2.44e9, r, v, p, amp(db), 0.0] for r, v, p, db in rows(hi, lo)]
    write_table(tmp_path / "gain.txt", ["frequency", "rng", "vctl", "pass", "vre", "vim"], table, blocks=len(table))
    fig = gain.run(tmp_path)
    assert fig["max_db"] == pytest.approx(20) and fig["span_db"] == pytest.approx(25)


def ramp(start, stop, db):
    """Flat at 0 dB to point start, a straight rise of db to point stop, flat after."""
    return [db * min(max(k - start, 0), stop - start) / (stop - start) for k in range(33)]


def test_window_and_slope_of_a_known_law():
    fig = gain.figures(rows(ramp(16, 24, 14), line(0, 5)))
    assert fig["window_hi_v"] == pytest.approx(0.8 * 8 * VDD / 32)
    assert fig["slope_hi_db_per_v"] == pytest.approx(14 / (8 * VDD / 32))
    assert fig["window_lo_v"] == pytest.approx(0.8 * VDD)
    assert fig["slope_lo_db_per_v"] == pytest.approx(5 / VDD)


def test_each_range_keeps_its_own_law_in_either_order():
    steep, gentle = ramp(20, 24, 12), ramp(0, 32, 6)
    a = gain.figures(rows(steep, gentle))
    b = gain.figures(rows(gentle, steep))
    assert a["window_hi_v"] == pytest.approx(b["window_lo_v"]) == pytest.approx(0.8 * 4 * VDD / 32)
    assert a["window_lo_v"] == pytest.approx(b["window_hi_v"]) == pytest.approx(0.8 * VDD)
    assert a["slope_hi_db_per_v"] == pytest.approx(b["slope_lo_db_per_v"]) == pytest.approx(12 / (4 * VDD / 32))


def test_the_steepest_step_sets_the_slope_wherever_it_lies():
    early, late = ramp(0, 32, 8), ramp(0, 32, 8)
    early[3:] = [db + 1 for db in early[3:]]
    late[29:] = [db + 1 for db in late[29:]]
    for curve in (early, late):
        fig = gain.figures(rows(curve, line(0, 5)))
        assert fig["slope_hi_db_per_v"] == pytest.approx((8 / 32 + 1) / (VDD / 32))


def test_a_flat_range_has_no_window():
    with pytest.raises(MeasureError):
        gain.figures(rows(line(3, 3), line(0, 5)))
