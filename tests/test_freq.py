import numpy as np
import pytest

from conftest import write_table
from measure import freq
from measure.table import MeasureError

K, T0 = 1.380649e-23, 290.0
GRID = np.linspace(1e9, 4e9, 301)


def lay(folder, setting, grid=GRID, noise_grid=None, peak_db=20.0):
    """A setting whose gain, S11 and NF are straight lines in dB either side of a grid point."""
    ghz = grid / 1e9
    gain = peak_db - 10 * np.abs(ghz - 2.5)
    s11 = -30 + 40 * np.abs(ghz - 2.44)
    nf = 3 + np.abs(ghz - 2.3)
    vout = 0.5 * 10 ** (gain / 20)
    vrfin = (1 + 10 ** (s11 / 20)) / 2
    write_table(folder / f"ac_{setting}.txt", ["frequency", "vre", "vim", "rre", "rim"],
                [[f, v, 0.0, r, 0.0] for f, v, r in zip(grid, vout, vrfin)])
    inoise = np.sqrt((10 ** (nf / 10) - 1) * 4 * K * T0 * 50)
    noise_grid = grid if noise_grid is None else noise_grid
    write_table(folder / f"noise_{setting}.txt", ["frequency", "inoise_spectrum"], [[f, n] for f, n in zip(noise_grid, inoise)])


def test_known_curves(tmp_path):
    lay(tmp_path, 1)
    lay(tmp_path, 0, peak_db=8.0)
    fig = freq.run(tmp_path)
    assert fig["peak_db_1"] == pytest.approx(20) and fig["peak_ghz_1"] == pytest.approx(2.5)
    assert fig["peak_db_0"] == pytest.approx(8)
    assert fig["gain_db_1"] == pytest.approx(19.4)
    assert fig["bw_lo_ghz_1"] == pytest.approx(2.2) and fig["bw_hi_ghz_1"] == pytest.approx(2.8)
    assert fig["s11_db_1"] == pytest.approx(-30)
    assert fig["match_lo_ghz_1"] == pytest.approx(1.94) and fig["match_hi_ghz_1"] == pytest.approx(2.94)
    assert fig["nf_min_db_1"] == pytest.approx(3) and fig["nf_min_ghz_1"] == pytest.approx(2.3)
    assert fig["nf_db_0"] == pytest.approx(3.14)


def test_missing_setting_fails(tmp_path):
    lay(tmp_path, 1)
    with pytest.raises(MeasureError):
        freq.run(tmp_path)


def test_a_noise_grid_unlike_the_ac_grid_fails(tmp_path):
    lay(tmp_path, 1)
    lay(tmp_path, 0, noise_grid=GRID * 1.001)
    with pytest.raises(MeasureError):
        freq.run(tmp_path)


def test_a_short_grid_or_a_grid_without_2g44_fails(tmp_path):
    lay(tmp_path, 1, grid=np.linspace(1e9, 3e9, 201))
    lay(tmp_path, 0, grid=np.linspace(1e9, 3e9, 201))
    with pytest.raises(MeasureError):
        freq.run(tmp_path)
    lay(tmp_path, 1, grid=np.linspace(1e9, 4e9, 7))
    lay(tmp_path, 0, grid=np.linspace(1e9, 4e9, 7))
    with pytest.raises(MeasureError):
        freq.run(tmp_path)


def test_a_curve_that_never_crosses_its_level_fails():
    ghz = GRID / 1e9
    gain = 10 - 0.5 * np.abs(ghz - 2.5)
    s11 = -30 + 40 * np.abs(ghz - 2.44)
    nf = np.full(len(ghz), 3.0)
    with pytest.raises(MeasureError, match="does not cross 7"):
        freq.figures(1, GRID, gain, s11, nf)
    with pytest.raises(MeasureError, match="never goes under -10"):
        freq.figures(1, GRID, 10 - 10 * np.abs(ghz - 2.5), np.full(len(ghz), -5.0), nf)


def test_a_garbled_line_fails(tmp_path):
    lay(tmp_path, 1)
    lay(tmp_path, 0)
    path = tmp_path / "ac_0.txt"
    path.write_text(path.read_text().replace("e+00", "e+0x", 1))
    with pytest.raises(MeasureError, match="not a finite number"):
        freq.run(tmp_path)
