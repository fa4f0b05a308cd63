"""doc/stress.md's two parts: each generator types out its own and keeps the other's."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import stress_doc

SWEEP = "# Largest-input sweep\n\nWe drive one tone.\n\n## Compression\n\n| corner | P1dB |\n|---|---|\n| ss_cold | -24.6 |\n"
TWOTONE = f"{stress_doc.TWOTONE_HEADING}\n\nWe drive two tones.\n\n| corner | IIP3 |\n|---|---|\n| tt | -8.27 |\n"


@pytest.fixture
def page(tmp_path, monkeypatch):
    path = tmp_path / "stress.md"
    monkeypatch.setattr(stress_doc, "PATH", path)
    return path


def test_each_part_is_kept_when_the_other_is_typed_again(page):
    page.write_text(stress_doc.joined(SWEEP, TWOTONE) + "\n")
    assert stress_doc.parts() == (SWEEP.strip(), TWOTONE.strip())

    page.write_text(stress_doc.joined(SWEEP.replace("-24.6", "-23.9"), stress_doc.parts()[1]) + "\n")
    assert stress_doc.parts() == (SWEEP.replace("-24.6", "-23.9").strip(), TWOTONE.strip())

    page.write_text(stress_doc.joined(stress_doc.parts()[0], TWOTONE.replace("-8.27", "-8.30")) + "\n")
    text = page.read_text()
    assert "-23.9" in text and "-8.30" in text and "-24.6" not in text and "-8.27" not in text
    assert text.index("## Compression") < text.index(stress_doc.TWOTONE_HEADING)


def test_a_missing_page_or_part_leaves_that_part_empty(page):
    assert stress_doc.parts() == ("", "")
    page.write_text(SWEEP)
    assert stress_doc.parts() == (SWEEP.strip(), "")
    page.write_text(TWOTONE)
    assert stress_doc.parts() == ("", TWOTONE.strip())
    assert stress_doc.joined("", TWOTONE) == TWOTONE.strip()


def test_a_sweep_that_holds_the_two_tone_heading_fails():
    with pytest.raises(SystemExit):
        stress_doc.joined(SWEEP + TWOTONE, "")
