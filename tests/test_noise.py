import math
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import write_table
from measure import noise
from measure.table import MeasureError

CASES = Path(__file__).parent / "cases"
K, T0 = 1.380649e-23, 290.0


def test_source_noise_alone_doubles_f():
    assert noise.nf_db(math.sqrt(4 * K * T0 * 50)) == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert noise.nf_db(0.0) == 0.0
    assert noise.nf_db(math.sqrt(4 * K * T0 * 200), r_source=200) == pytest.approx(3.0103, abs=1e-4)


@pytest.mark.parametrize("bad", [-1e-9, float("nan")])
def test_impossible_noise_fails(bad):
    with pytest.raises(MeasureError):
        noise.nf_db(bad)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="never: .ci/run checks ngspice first")
@pytest.mark.parametrize("celsius", [85.0, -20.0])
def test_matched_3db_pad_reads_its_theory(tmp_path, celsius):
    deck = tmp_path / "pad.sp"
    deck.write_text((CASES / "pad_noise.sp").read_text().replace(".control", f".temp {celsius}\n.control", 1))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    loss = 10 ** 0.3
    expected = 10 * math.log10(1 + (loss - 1) * (celsius + 273.15) / T0)
    got = noise.run(tmp_path)["nf_db"]
    assert got == pytest.approx(expected, abs=0.01)
    assert got == pytest.approx({85.0: 3.48, -20.0: 2.72}[celsius], abs=0.01)


def test_missing_or_wrong_frequency_fails(tmp_path):
    with pytest.raises(MeasureError):
        noise.run(tmp_path)
    write_table(tmp_path / "noise.txt", ["frequency", "inoise_spectrum"], [[2.0e9, 1e-9]])
    (tmp_path / "contrib.txt").write_text("onoise_total = 1e-6\n")
    with pytest.raises(MeasureError):
        noise.run(tmp_path)


def test_shares_keep_whole_devices():
    text = "\n".join([
        "onoise_total = 2.0e-06",
        "onoise_total.m.xdut.x1.xm1.msky130_fd_pr__nfet_01v8 = 1.0e-06",
        "onoise_total.m.xdut.x1.xm1.msky130_fd_pr__nfet_01v8.id = 0.9e-06",
        "onoise_total_r.xdut.xlg.r1 = 1.0e-06",
        "onoise_total_r.xdut.xlg.r1_thermal = 1.0e-06",
    ])
    got = noise.shares(text)
    assert got == pytest.approx({"m.xdut.x1.xm1.msky130_fd_pr__nfet_01v8": 0.25, "r.xdut.xlg.r1": 0.25})
    with pytest.raises(MeasureError):
        noise.shares("onoise_total_r.x = 1e-6\n")
