import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import crossings_table

GAIN = {"max_db": 25.0, "overlap_db": 6.0, "min_step_db": 1e-6, "window_hi_v": 0.6, "slope_hi_db_per_v": 30.0,
        "window_lo_v": 0.4, "slope_lo_db_per_v": 20.0}
SPANS = {"tt": 14.0, "fs_hot_lv_rlow": 12.1}
HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def lay_run(folder, spans=SPANS):
    """A spec folder of the gain and stab benches at the cases of spans, and the run's time."""
    spec = folder / "spec"
    lines = []
    for case, span in spans.items():
        (spec / "gain" / case).mkdir(parents=True)
        (spec / "gain" / case / "post.log").write_text("".join(f"{key} = {value}\n" for key, value in {**GAIN, "span_db": span}.items()))
        (spec / "stab" / case).mkdir(parents=True)
        (spec / "stab" / case / "post.log").write_text("k_min = 900\ndelta_max = 0.8\n")
        lines += [f"gain_span,{case},{span},dB,schematic", f"span_target,{case},{span},dB,schematic",
                  f"stability_delta,{case},0.8,,schematic"]
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    worst = min(spans.values())
    (spec / "table.md").write_text(HEADER + "\n".join([
        f"| monotonic gain span across both ranges at 2.44 GHz, every corner, extracted | at least 12 | {worst} | dB | fs_hot_lv_rlow | {worst} | 14 | met on the schematic |",
        f"| monotonic gain span against its 12.5 dB design target | at least 12.5 | {worst} | dB | fs_hot_lv_rlow | {worst} | 14 | missed on the schematic (stretch) |",
        "| largest \\|S11*S22 - S12*S21\\| from 0.1 to 10 GHz at both ends of each range | at most 1 | 0.8 |  | tt | 0.8 | 0.8 | met on the schematic |",
    ]) + "\n")
    (folder / "seconds").write_text("2940\n")
    return spec, folder / "seconds"


def test_the_thinnest_span_is_named_and_every_span_marked(tmp_path):
    page = crossings_table.main(["gain", "stab"], *lay_run(tmp_path)).splitlines()
    assert ("The thinnest gain span is 12.10 dB, at fs_hot_lv_rlow (fs, 1.62 V, 85 C, res low, cap low): 0.40 dB under "
            "its 12.5 dB design target and 0.10 dB over the locked 12 dB.") in page
    assert "1 of the 24 cases falls under the target: fs_hot_lv_rlow." in page
    gain = page[page.index("## gain"):page.index("## stab")]
    rows = {line.strip("| ").split(" | ")[0]: line.strip("| ").split(" | ") for line in gain if line.startswith("| ")}
    assert rows["tt"][2] == "14" and rows["tt"][-1] == "+1.50"
    assert rows["fs_hot_lv_rlow"][2] == "12.1" and rows["fs_hot_lv_rlow"][-1] == "**-0.40**"
    assert any(line.startswith("- gain_span, ") and "at least 12; met, worst 12.1 dB at fs_hot_lv_rlow." in line for line in page)
    assert any(line.startswith("- span_target, ") and "**missed (stretch)**" in line for line in page)
    assert any(line.startswith("- stability_delta, largest |S11*S22 - S12*S21| ") for line in page)
    assert any("2940 s for the whole run" in line for line in page)


def test_a_span_under_the_locked_limit_is_marked(tmp_path):
    page = crossings_table.main(["gain"], *lay_run(tmp_path, {"tt": 14.0, "ss_hot": 11.8}))
    assert "0.70 dB under its 12.5 dB design target and 0.20 dB **under** the locked 12 dB." in page


def test_a_missing_run_or_value_stops_the_page(tmp_path):
    spec, seconds = lay_run(tmp_path / "a")
    (spec / "gain/tt/post.log").unlink()
    with pytest.raises(SystemExit, match="printed no figure"):
        crossings_table.main(["gain"], spec, seconds)
    spec, seconds = lay_run(tmp_path / "b")
    values = spec / "values.csv"
    values.write_text(values.read_text().replace("gain_span,tt,14.0", "gain_span,tt,"))
    with pytest.raises(SystemExit, match="no value"):
        crossings_table.main(["gain"], spec, seconds)
    spec, seconds = lay_run(tmp_path / "c")
    seconds.unlink()
    with pytest.raises(SystemExit, match="run time"):
        crossings_table.main(["gain"], spec, seconds)


def test_a_setting_of_a_row_gets_its_own_columns():
    assert crossings_table.setting_label("ctl=0.0") == "ctl=0"
    assert crossings_table.folder_name("ss_cold ctl=0.0") == "ss_cold_ctl_0.0"
