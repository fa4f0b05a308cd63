"""The tone law bench's post script on records whose gains are known."""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import write_table
from measure import law_tone
from measure.table import MeasureError

F0 = 2.44e9
EMF = 2e-3                 # -50 dBm available from 50 ohm
SAMPLE = 8e-12
START = 200e-9
STOP = 400e-9
PITCH = 15e-3


def tone(db, drift_db=0.0):
    """The kept 200 ns of one point: a tone of gain db, which moves by drift_db over the record."""
    t = np.arange(round((STOP - START) / SAMPLE) + 1) * SAMPLE + START
    gain = db + drift_db * (t - START) / (STOP - START)
    return t, 0.9 + EMF / 2 * 10 ** (gain / 20) * np.cos(2 * np.pi * F0 * t + 0.3)


def lay(folder, gains, settings=None, ac=None, drift=None, emf=EMF):
    settings = [0.9 + PITCH * number for number in range(len(gains))] if settings is None else settings
    ac = gains if ac is None else ac
    rows = []
    for number, db in enumerate(gains):
        t, vout = tone(db, 0.0 if drift is None else drift[number])
        rows += np.column_stack([t, np.full_like(t, number), vout, np.full_like(t, emf)]).tolist()
    write_table(folder / "tone.txt", ["time", "point", "vout", "emf"], rows, blocks=len(gains))
    write_table(folder / "points.txt", ["point", "vctrl", "ac_db"],
                [[number, setting, db] for number, (setting, db) in enumerate(zip(settings, ac))])


def test_a_known_gain_reads_back(tmp_path):
    lay(tmp_path, [18.0, 18.3, 18.9])
    fig = law_tone.run(tmp_path)
    assert fig["min_step_db"] == pytest.approx(0.3, abs=1e-3)
    assert fig["min_step_v"] == pytest.approx(0.9)
    assert fig["points"] == 3
    assert fig["pitch_mv"] == pytest.approx(15.0)
    assert fig["start_v"] == pytest.approx(0.9)
    assert fig["stop_v"] == pytest.approx(0.93)


@pytest.mark.parametrize("gains, step, where", [
    ([18.0, 18.2, 18.15, 18.5, 18.49], -0.05, 0.915),
    ([18.0, 17.99, 18.2, 18.15, 18.5], -0.05, 0.93),
    ([18.5, 18.4, 18.6, 18.7, 18.8], -0.1, 0.9),
], ids=["worst early", "worst late", "worst first"])
def test_the_smallest_of_unequal_steps(tmp_path, gains, step, where):
    lay(tmp_path, gains)
    fig = law_tone.run(tmp_path)
    assert fig["min_step_db"] == pytest.approx(step, abs=1e-3)
    assert fig["min_step_v"] == pytest.approx(where)


def test_the_gap_to_the_ac_is_the_largest_shortfall(tmp_path):
    lay(tmp_path, [18.0, 18.2, 18.4], ac=[18.1, 18.6, 18.3])
    fig = law_tone.run(tmp_path)
    assert fig["gap_db"] == pytest.approx(0.4, abs=1e-3)


def test_a_point_still_moving_fails(tmp_path):
    # 0.02 dB over the kept 200 ns: the two 100 ns windows differ by 0.01 dB
    lay(tmp_path, [18.0, 18.2, 18.4], drift=[0.0, 0.02, 0.0])
    with pytest.raises(MeasureError, match="moved"):
        law_tone.run(tmp_path)


def test_a_slow_drift_within_the_rule_passes(tmp_path):
    lay(tmp_path, [18.0, 18.2, 18.4], drift=[0.0, 0.002, 0.0])
    fig = law_tone.run(tmp_path)
    assert fig["min_step_db"] == pytest.approx(0.2, abs=2e-3)


@pytest.mark.parametrize("settings, message", [
    ([0.9, 0.915, 0.915], "does not rise"),
    ([0.93, 0.915, 0.9], "does not rise"),
    ([0.9, 0.92, 0.935], "more than 15 mV"),
], ids=["flat", "falling", "coarse"])
def test_a_wrong_sweep_fails(tmp_path, settings, message):
    lay(tmp_path, [18.0, 18.2, 18.4], settings=settings)
    with pytest.raises(MeasureError, match=message):
        law_tone.run(tmp_path)


def test_missing_files_fail(tmp_path):
    lay(tmp_path, [18.0, 18.2])
    (tmp_path / "tone.txt").rename(tmp_path / "record.txt")
    with pytest.raises(MeasureError, match="no such file"):
        law_tone.run(tmp_path)
    (tmp_path / "record.txt").rename(tmp_path / "tone.txt")
    (tmp_path / "points.txt").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        law_tone.run(tmp_path)


def test_a_missing_or_extra_point_fails(tmp_path):
    lay(tmp_path, [18.0, 18.2, 18.4])
    rows = [[0, 0.9, 18.0], [1, 0.915, 18.2], [2, 0.93, 18.4], [3, 0.945, 18.6]]
    write_table(tmp_path / "points.txt", ["point", "vctrl", "ac_db"], rows)
    with pytest.raises(MeasureError, match="no record of point 3"):
        law_tone.run(tmp_path)
    write_table(tmp_path / "points.txt", ["point", "vctrl", "ac_db"], rows[:2])
    with pytest.raises(MeasureError, match="does not list"):
        law_tone.run(tmp_path)
    write_table(tmp_path / "points.txt", ["point", "vctrl", "ac_db"], [rows[1], rows[0], rows[2]])
    with pytest.raises(MeasureError, match="in order"):
        law_tone.run(tmp_path)


@pytest.mark.parametrize("text, message", [
    ("0 0.9 18\n1 nan 18.2\n", "not a finite number"),
    ("0 0.9 18\n1 0.915\n", "fields where the header has"),
    ("0 0.9 18\n1 0.915 18.2x\n", "not a finite number"),
], ids=["nan", "short row", "word"])
def test_a_garbled_point_table_fails(tmp_path, text, message):
    lay(tmp_path, [18.0, 18.2])
    (tmp_path / "points.txt").write_text("point vctrl ac_db\n" + text)
    with pytest.raises(MeasureError, match=message):
        law_tone.run(tmp_path)


def test_a_short_record_fails(tmp_path):
    lay(tmp_path, [18.0, 18.2])
    rows = law_tone.read(tmp_path / "tone.txt", ["time", "point", "vout", "emf"])
    write_table(tmp_path / "tone.txt", ["time", "point", "vout", "emf"], [row for row in rows if row[0] > 300e-9])
    with pytest.raises(MeasureError, match="shorter than two"):
        law_tone.run(tmp_path)


def test_a_zero_emf_fails(tmp_path):
    lay(tmp_path, [18.0, 18.2], emf=0.0)
    with pytest.raises(MeasureError, match="not positive"):
        law_tone.run(tmp_path)


def test_the_script_prints_the_figures_or_exits_without_one(tmp_path):
    root = Path(__file__).resolve().parents[1]
    lay(tmp_path, [18.0, 17.98, 18.3])
    done = subprocess.run([sys.executable, "-m", "measure.law_tone"], cwd=root, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["min_step_db"]) == pytest.approx(-0.02, abs=1e-3)
    (tmp_path / "points.txt").write_text("point vctrl ac_db\n")
    done = subprocess.run([sys.executable, "-m", "measure.law_tone"], cwd=root, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 1
    assert done.stdout == ""
    assert "no data" in done.stderr
