import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import datasheet
import rows

NAMES = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
GAIN_MAX = {"name": "gain_max", "min": 14}
NF = {"name": "nf_max_gain", "max": 4.5}
MISMATCH = {"name": "gain_max_mismatch", "min": 14, "samples": 3, "corners": ["tt"]}


def test_figure_lines_read_a_post_log(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("window_hi_v = 0.6187\n\nslope_hi_db_per_v = 28.47\n")
    assert datasheet.figure_lines(path) == {"window_hi_v": 0.6187, "slope_hi_db_per_v": 28.47}


@pytest.mark.parametrize("text", ["noise share  36.4 %  m.xm1\nnf_db = 3.1\n", "t_us = inf\n", "t_us = 1.2.3\n", "", "\n"])
def test_garbled_or_empty_post_logs_fail(tmp_path, text):
    path = tmp_path / "post.log"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.figure_lines(path)


def test_a_missing_post_log_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.figure_lines(tmp_path / "post.log")


def values(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))
    return path


def test_values_and_summary_of_a_corner_row(tmp_path):
    gains = dict(zip(NAMES, [27.1, 27.2, 24.4, 28.4, 25.5]))
    found = datasheet.value_rows(values(tmp_path, [f"gain_max,{c},{v},dB,schematic" for c, v in gains.items()]), NAMES)
    got = datasheet.summary(GAIN_MAX, found["gain_max"], NAMES)
    assert (got["least"], got["typical"], got["greatest"]) == (24.4, 27.1, 28.4)
    assert (got["worst"], got["where"], got["met"]) == (24.4, "ss_hot", True)
    nf = datasheet.summary(NF, [(c, v / 6) for c, v in gains.items()], NAMES)
    assert nf["where"] == "ff_cold" and nf["met"] is False


def test_mismatch_typical_is_the_mean_of_the_samples(tmp_path):
    lines = [f"gain_max_mismatch,tt sample {n},{v},dB,schematic" for n, v in ((1, 27.0), (2, 27.3), (3, 26.4))]
    found = datasheet.value_rows(values(tmp_path, lines), NAMES)
    got = datasheet.summary(MISMATCH, found["gain_max_mismatch"], NAMES)
    assert got["typical"] == pytest.approx(26.9)
    assert got["where"] == "tt sample 3"


SWEPT = {"name": "law_tone_step", "min": -0.01, "at": {"part": [0, 1, 2]}}


def test_a_swept_row_takes_its_worst_setting_at_each_corner(tmp_path):
    steps = {"tt": (0.16, 0.10, 0.12), "ss_cold": (0.05, 0.09, 0.07), "ss_hot": (0.11, 0.13, 0.02),
             "ff_cold": (0.2, 0.3, 0.25), "ff_hot": (-0.03, 0.1, 0.1)}
    lines = [f"law_tone_step,{corner} part={part},{value},dB,extracted"
             for corner, parts in steps.items() for part, value in enumerate(parts)]
    found = datasheet.value_rows(values(tmp_path, lines), NAMES)
    got = datasheet.summary(SWEPT, found["law_tone_step"], NAMES)
    assert (got["least"], got["typical"], got["greatest"]) == (-0.03, 0.10, 0.2)
    assert (got["worst"], got["where"], got["met"]) == (-0.03, "ff_hot", False)


def test_a_second_value_at_one_setting_fails(tmp_path):
    lines = ["law_tone_step,tt part=0,0.1,dB,extracted", "law_tone_step,tt part=0,0.2,dB,extracted"]
    with pytest.raises(datasheet.DatasheetError, match="second value"):
        datasheet.value_rows(values(tmp_path, lines), NAMES)


def test_tt_is_found_at_any_setting_of_a_swept_row():
    assert rows.at_tt(SWEPT, "tt part=1")
    assert not rows.at_tt(SWEPT, "tt part=3")
    assert not rows.at_tt(SWEPT, "ss_hot part=1")
    assert not rows.at_tt(SWEPT, "tt")
    assert rows.at_tt(GAIN_MAX, "tt")
    assert not rows.at_tt(GAIN_MAX, "tt part=1")
    assert rows.at_tt({"name": "wake_min_gain", "max": 2, "at": {"ctl": 0.5}}, "tt ctl=0.5")
    assert not rows.at_tt({"name": "wake_min_gain", "max": 2, "at": {"ctl": 0.5}}, "tt ctl=1")


def test_a_row_short_of_a_corner_or_a_sample_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.summary(GAIN_MAX, [(c, 20.0) for c in NAMES[:4]], NAMES)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.summary(MISMATCH, [("tt sample 1", 27.0), ("tt sample 2", 27.0)], NAMES)
    assert datasheet.summary(GAIN_MAX, [], NAMES) is None


@pytest.mark.parametrize("line", [
    "gain_max,tt,27.1x,dB,schematic",      # a value that is no number
    "gain_max,tt,nan,dB,schematic",        # not finite
    "gain_max,tt_hot,27.1,dB,schematic",   # no corner of the lock
    "gain_max,tt,27.1,dB",                 # a field short
])
def test_garbled_values_fail(tmp_path, line):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.value_rows(values(tmp_path, [line]), NAMES)


def test_values_with_another_header_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,corner,value\ngain_max,tt,27.1\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.value_rows(path, NAMES)


def test_mismatch_samples_pair_by_number():
    found = {"gain_max_mismatch": [("tt sample 2", 27.2), ("tt sample 1", 27.1)],
             "power_mismatch": [("tt sample 1", 6.8), ("tt sample 2", 6.9)]}
    assert datasheet.paired_samples(found) == [(1, 27.1, 6.8), (2, 27.2, 6.9)]
    found["power_mismatch"].pop()
    with pytest.raises(datasheet.DatasheetError):
        datasheet.paired_samples(found)


def test_printed_finds_one_figure_among_ngspice_lines(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Circuit: * run at tt\nNo. of Data Rows : 1\nout_dc = 1.2562898543e+00\nivdd_ma = 3.78\n")
    assert datasheet.printed(path, "out_dc") == pytest.approx(1.2562898543)
    path.write_text("out_dc = 1.25\nout_dc = 1.26\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.printed(path, "out_dc")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.printed(path, "ivdd_ma")


def model_run(tmp_path, shift=0.0):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "gain").mkdir()
    rows = [(1, 0.0, 0.5 * 10 ** (12.5 / 20)), (1, 1.8, 0.5 * 10 ** (27.1 / 20)), (0, 0.0, 0.5 * 10 ** (12.5 / 20))]
    (folder / "gain" / "gain.txt").write_text("".join(
        f" rng vctl pass vre vim\n {rng} {vctl} 0 {re:.9e} 0.0\n" for rng, vctl, re in rows))
    (folder / "model_gain.txt").write_text(f"1 {shift:.6f} 12.6 5.0 -8.0\n1 1.800000 27.0 3.2 -20.0\n"
                                           "0 0.000000 12.5 5.0 -8.0\n")
    return tmp_path


def test_model_curves_pair_the_table_and_the_model(tmp_path):
    curves = datasheet.model_curves(model_run(tmp_path), "tt")
    assert curves[1] == [pytest.approx((0.0, 12.5, 12.6)), pytest.approx((1.8, 27.1, 27.0))]
    assert curves[0] == [pytest.approx((0.0, 12.5, 12.5))]


def test_model_curves_at_other_points_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.model_curves(model_run(tmp_path, shift=0.05), "tt")


def test_area_table_sums_the_blocks():
    rows = datasheet.area_table({"one": (10.0, 20.0), "two": (5.0, 4.0)})
    assert rows[2] == "| one | 10.00 | 20.00 | 200 |"
    assert rows[3] == "| two | 5.00 | 4.00 | 20 |"
    assert rows[-1] == "| all blocks | - | - | 220 |"
