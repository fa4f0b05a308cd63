import numpy as np
import pytest

from conftest import write_table
from measure import stab
from measure.table import MeasureError


def s_of_tee(series, shunt, z0=50.0):
    """S-parameters of a T network (series, shunt, series) from its Z matrix: S = (Z - z0)(Z + z0)^-1."""
    z = np.array([[series + shunt, shunt], [shunt, series + shunt]], dtype=complex)
    one = np.eye(2)
    s = (z - z0 * one) @ np.linalg.inv(z + z0 * one)
    return s[0, 0], s[1, 0], s[0, 1], s[1, 1]


def k_of_tee(series, shunt):
    """Rollett K from the Z parameters: (2 Re z11 Re z22 - Re z12 z21) / |z12 z21|."""
    z11 = series + shunt
    return (2 * z11 * z11 - shunt * shunt) / abs(shunt * shunt)


def test_matched_3db_pad_is_stable():
    point = s_of_tee(8.5487, 141.93)
    k, delta = stab.rollett(*point)
    assert k == pytest.approx(k_of_tee(8.5487, 141.93), rel=1e-6)
    assert k == pytest.approx(1.25, abs=0.002)
    assert delta == pytest.approx(0.5012, abs=0.001)


def test_negative_resistance_shunt_is_not():
    point = s_of_tee(10.0, -40.0)
    k, _ = stab.rollett(*point)
    assert k == pytest.approx(k_of_tee(10.0, -40.0), rel=1e-6)
    assert k == pytest.approx(0.125, rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_point_is_picked_in_either_order(order):
    points = [s_of_tee(8.5487, 141.93), s_of_tee(10.0, -40.0)][::order]
    fig = stab.figures(points)
    assert fig["k_min"] == pytest.approx(0.125, rel=1e-6)
    assert fig["delta_max"] == pytest.approx(max(abs(a * d - b * c) for a, b, c, d in points))


def test_unilateral_or_missing_input_fails(tmp_path):
    with pytest.raises(MeasureError):
        stab.rollett(0.1, 2.0, 0.0, 0.1)
    with pytest.raises(MeasureError):
        stab.figures([])
    with pytest.raises(MeasureError):
        stab.run(tmp_path)


def test_run_needs_every_setting_over_the_band(tmp_path):
    s11, s21, s12, s22 = s_of_tee(8.5487, 141.93)
    row = lambda setting, f: [f, setting, s11.real, s11.imag, s21.real, s21.imag, s12.real, s12.imag, s22.real, s22.imag]
    header = ["frequency", "setting"] + stab.COLUMNS[2:]
    full = [row(s, f) for s in range(4) for f in (0.1e9, 1e9, 10e9)]
    write_table(tmp_path / "stab.txt", header, full, blocks=4)
    assert stab.run(tmp_path)["k_min"] == pytest.approx(1.25, abs=0.002)
    write_table(tmp_path / "stab.txt", header, full[:9], blocks=3)
    with pytest.raises(MeasureError):
        stab.run(tmp_path)
    write_table(tmp_path / "stab.txt", header, [r for r in full if r[0] < 5e9], blocks=4)
    with pytest.raises(MeasureError):
        stab.run(tmp_path)
