"""The step bench's post script on records whose envelope is known."""
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import write_table
from measure import steps
from measure.table import MeasureError

F0 = 2.44e9
EMF = 2e-3                 # -50 dBm available from 50 ohm
SAMPLE = 20e-12
LEAD = 60e-9
WINDOW = 150e-9
FIRST_DB = 20.0


def event(kind, db, tau=10e-9, ac_db=None, bump_db=0.0, bump_s=0.0):
    """One event: the gain moves to db with time constant tau, plus bump_db for its first bump_s."""
    return {"kind": kind, "db": db, "tau": tau, "ac_db": db if ac_db is None else ac_db, "bump_db": bump_db, "bump_s": bump_s}


def sequence(taus=(10e-9, 10e-9, 10e-9), rise=3.0, back=True, **change):
    """Three vctrl steps of rise dB, a return step to 24 dB and a range change of +0.2 dB."""
    moves = [event(steps.STEP, FIRST_DB + rise * number, tau) for number, tau in enumerate(taus, 1)]
    level = 24.0 if back else moves[-1]["db"]
    tail = [event(steps.RETURN, level)] if back else []
    return moves + tail + [event(steps.RANGE, level + 0.2, 1e-12, **change)]


def record(events, lead=LEAD):
    count = round((lead + len(events) * WINDOW) / SAMPLE)
    t = np.arange(count + 1) * SAMPLE
    gain = np.full_like(t, FIRST_DB)
    level = FIRST_DB
    for number, item in enumerate(events):
        after = t >= lead + number * WINDOW
        age = t[after] - (lead + number * WINDOW)
        gain[after] = item["db"] + (level - item["db"]) * np.exp(-age / item["tau"]) + item["bump_db"] * (age < item["bump_s"])
        level = item["db"]
    return t, 0.9 + EMF / 2 * 10 ** (gain / 20) * np.cos(2 * np.pi * F0 * t)


def rows_of(events, lead=LEAD):
    starts = [lead + number * WINDOW for number in range(len(events))]
    return [[item["kind"], start, start + WINDOW, item["ac_db"]] for item, start in zip(events, starts)]


def lay(folder, events, lead=LEAD, emf=None, cut=0.0):
    t, vout = record(events, lead)
    keep = t <= t[-1] - cut + SAMPLE / 2
    column = np.full_like(t, EMF) if emf is None else emf(t)
    write_table(folder / "steps.txt", ["time", "vout", "emf"], np.column_stack([t, vout, column])[keep].tolist())
    write_events(folder, rows_of(events, lead))


def write_events(folder, rows):
    write_table(folder / "events.txt", ["kind", "start", "stop", "ac_db"], rows)


def band_time_ns(tau, step_db):
    return tau * math.log(abs(step_db) / steps.BAND_DB) * 1e9


@pytest.mark.parametrize("rise", [3.0, -3.0, 2.0])
def test_settle_time_of_a_known_exponential(tmp_path, rise):
    lay(tmp_path, sequence(taus=(10e-9, 20e-9, 10e-9), rise=rise))
    fig = steps.run(tmp_path)
    assert fig["step2_ns"] == pytest.approx(band_time_ns(20e-9, rise), rel=0.05)
    assert fig["step1_ns"] == pytest.approx(band_time_ns(10e-9, rise), rel=0.05)
    assert fig["step_max_index"] == 2
    assert fig["step_max_ns"] == fig["step2_ns"]
    for number in (1, 2, 3):
        assert fig[f"step{number}_db"] == pytest.approx(rise, abs=0.02)
    back = 24.0 - (FIRST_DB + 3 * rise)
    assert fig["return_db"] == pytest.approx(back, abs=0.02)
    assert fig["return_ns"] == pytest.approx(band_time_ns(10e-9, back), rel=0.05)


@pytest.mark.parametrize("bump", [-4.0, 3.0])
def test_a_dip_in_the_range_change(tmp_path, bump):
    # the bump ends on a cycle's edge, about 30 ns after the change, so that it settles at that edge
    start = LEAD + 4 * WINDOW
    width = math.ceil((start + 30e-9) * F0) / F0 - start
    lay(tmp_path, sequence(bump_db=bump, bump_s=width))
    fig = steps.run(tmp_path)
    assert fig["range_excursion_db"] == pytest.approx(abs(bump), abs=0.05)
    assert fig["range_dip_db"] == pytest.approx(bump, abs=0.05)
    assert fig["range_settle_ns"] == pytest.approx(width * 1e9, abs=0.05)
    assert fig["range_step_db"] == pytest.approx(0.2, abs=0.02)
    assert fig["range_ac_db"] == pytest.approx(24.2)


def test_a_range_change_within_the_band_settles_at_once(tmp_path):
    lay(tmp_path, sequence(back=False, bump_db=-0.4, bump_s=30e-9))
    fig = steps.run(tmp_path)
    assert fig["range_settle_ns"] == 0
    assert fig["range_dip_db"] == pytest.approx(-0.4, abs=0.02)
    assert "return_ns" not in fig and "return_db" not in fig


@pytest.mark.parametrize("taus, index", [((20e-9, 10e-9, 14e-9), 1), ((10e-9, 14e-9, 20e-9), 3)])
def test_the_slowest_of_unequal_steps(tmp_path, taus, index):
    lay(tmp_path, sequence(taus=taus))
    fig = steps.run(tmp_path)
    for number, tau in enumerate(taus, 1):
        assert fig[f"step{number}_ns"] == pytest.approx(band_time_ns(tau, 3.0), rel=0.05)
    assert fig["step_max_index"] == index
    assert fig["step_max_ns"] == pytest.approx(band_time_ns(20e-9, 3.0), rel=0.05)


def test_a_step_that_has_not_settled_reads_its_whole_window(tmp_path):
    # over the last 50 ns of its window the envelope is still about 0.9 dB short of the .ac gain
    lay(tmp_path, sequence(taus=(10e-9, 100e-9, 10e-9)))
    fig = steps.run(tmp_path)
    assert fig["step2_ns"] == pytest.approx(WINDOW * 1e9)
    assert fig["step_max_index"] == 2
    assert fig["step1_ns"] == pytest.approx(band_time_ns(10e-9, 3.0), rel=0.05)


def test_a_tail_still_moving_reads_its_whole_window_even_near_its_ac_gain(tmp_path):
    # tau 40 ns: the last 50 ns average 0.14 dB short of the end, within the .ac tolerance, but
    # 0.35 dB from the 50 ns before them
    moves = sequence(taus=(10e-9, 40e-9, 10e-9))
    lay(tmp_path, moves)
    fig = steps.run(tmp_path)
    assert fig["step2_ns"] == pytest.approx(WINDOW * 1e9)
    assert fig["step1_ns"] == pytest.approx(band_time_ns(10e-9, 3.0), rel=0.05)


def test_the_ac_reference_decides_whether_a_step_settled(tmp_path):
    moves = sequence()
    for move, offset in zip(moves, (1.2, 0.7, -1.2)):
        move["ac_db"] += offset
    lay(tmp_path, moves)
    fig = steps.run(tmp_path)
    assert fig["step1_ns"] == pytest.approx(WINDOW * 1e9)
    assert fig["step2_ns"] == pytest.approx(band_time_ns(10e-9, 3.0), rel=0.05)
    assert fig["step3_ns"] == pytest.approx(WINDOW * 1e9)


@pytest.fixture(scope="module")
def default(tmp_path_factory):
    folder = tmp_path_factory.mktemp("default")
    lay(folder, sequence())
    return folder


@pytest.fixture
def laid(tmp_path, default):
    for name in ("steps.txt", "events.txt"):
        shutil.copy(default / name, tmp_path / name)
    return tmp_path


def test_missing_files_fail(laid):
    (laid / "steps.txt").rename(laid / "record.txt")
    with pytest.raises(MeasureError, match="no such file"):
        steps.run(laid)
    (laid / "record.txt").rename(laid / "steps.txt")
    (laid / "events.txt").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        steps.run(laid)


def test_a_truncated_record_fails(tmp_path):
    lay(tmp_path, sequence(), cut=40e-9)
    with pytest.raises(MeasureError, match="outside the record"):
        steps.run(tmp_path)


@pytest.mark.parametrize("text, message", [
    ("0 6e-08 2.1e-07 23\n0 2.1e-07 nan 26\n", "not a finite number"),
    ("0 6e-08 2.1e-07 23\n0 2.1e-07 3.6e-07\n", "fields where the header has"),
    ("0 6e-08 2.1e-07 23\n0 2.1e-07 3.6e-07 26x\n", "not a finite number"),
], ids=["nan", "short row", "word"])
def test_a_garbled_event_table_fails(laid, text, message):
    (laid / "events.txt").write_text("kind start stop ac_db\n" + text)
    with pytest.raises(MeasureError, match=message):
        steps.run(laid)


@pytest.mark.parametrize("edit, message", [
    (lambda rows: rows[:-1], "0 range changes"),
    (lambda rows: rows[1:], "2 vctrl steps"),
    (lambda rows: rows[:3] + [[0.0, *rows[3][1:]]] + rows[4:], "4 vctrl steps"),
    (lambda rows: rows[:3] + [[2.0, *rows[3][1:]]] * 2 + rows[4:], "2 return steps"),
    (lambda rows: rows[:3] + [[3.0, *rows[3][1:]]] + rows[4:], "kind 3"),
    (lambda rows: rows[:2] + [[0.0, rows[2][1], rows[2][1] + 80e-9, rows[2][3]]] + rows[3:], "shorter than 100 ns"),
    (lambda rows: rows[:2] + [[0.0, rows[2][1] - 20e-9, *rows[2][2:]]] + rows[3:], "inside the window of event 2"),
], ids=["no range change", "two steps", "four steps", "two returns", "unknown kind", "short window", "overlap"])
def test_a_wrong_event_table_fails(laid, edit, message):
    write_events(laid, edit(rows_of(sequence())))
    with pytest.raises(MeasureError, match=message):
        steps.run(laid)


def test_a_first_event_at_the_record_start_has_no_pre_stretch(tmp_path):
    lay(tmp_path, sequence(), lead=0.0)
    with pytest.raises(MeasureError, match="before 0 s"):
        steps.run(tmp_path)


@pytest.mark.parametrize("emf, message", [
    (lambda t: EMF * (1 + (t > 100e-9)), "not constant"),
    (lambda t: 0 * t, "not positive"),
    (lambda t: -EMF + 0 * t, "not positive"),
], ids=["varying", "zero", "negative"])
def test_a_wrong_emf_column_fails(tmp_path, emf, message):
    lay(tmp_path, sequence(), emf=emf)
    with pytest.raises(MeasureError, match=message):
        steps.run(tmp_path)


def test_the_script_exits_without_a_figure(laid):
    write_events(laid, rows_of(sequence())[1:])
    root = Path(__file__).resolve().parents[1]
    done = subprocess.run([sys.executable, "-m", "measure.steps"], cwd=root, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(laid)})
    assert done.returncode == 1
    assert done.stdout == ""
    assert "2 vctrl steps" in done.stderr
