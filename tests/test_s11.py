import math

import pytest

from conftest import write_table
from measure import s11
from measure.table import MeasureError


def test_reflection_from_the_input_voltage():
    assert s11.s11_db(0.75, 0.0) == pytest.approx(20 * math.log10(0.5))
    assert s11.s11_db(0.25, 0.0) == pytest.approx(20 * math.log10(0.5))
    assert s11.s11_db(0.5, 0.05) == pytest.approx(20 * math.log10(0.1))
    assert s11.s11_db(0.5, 0.0) == -math.inf


def table(tmp_path, worst_setting, settings=18, freqs=(2.40e9, 2.44e9, 2.48e9)):
    rows = []
    for s in range(settings):
        for f in freqs:
            vre = 0.5 + (0.1 if (s == worst_setting and f == freqs[-1]) else 0.01)
            rows.append([f, s, vre, 0.0])
    write_table(tmp_path / "s11.txt", ["frequency", "setting", "vre", "vim"], rows, blocks=settings)


@pytest.mark.parametrize("worst", [0, 17])
def test_worst_setting_is_picked_wherever_it_is(tmp_path, worst):
    table(tmp_path, worst)
    assert s11.run(tmp_path)["worst_db"] == pytest.approx(20 * math.log10(0.2))


def test_missing_setting_or_band_edge_fails(tmp_path):
    table(tmp_path, 0, settings=17)
    with pytest.raises(MeasureError):
        s11.run(tmp_path)
    table(tmp_path, 0, freqs=(2.40e9, 2.44e9))
    with pytest.raises(MeasureError):
        s11.run(tmp_path)
