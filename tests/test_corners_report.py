import math
import shutil
from pathlib import Path

import pytest

from filtertools import corners_report

CASES = Path(__file__).parent / "cases" / "corners"


@pytest.mark.parametrize("frequency, alias", [(9.6e6, 0.4e6), (10.4e6, 0.4e6), (19.6e6, 0.4e6), (20.4e6, 0.4e6),
                                              (1.25e6, 1.25e6), (7.5e6, 2.5e6)])
def test_a_tone_folds_onto_its_alias(frequency, alias):
    assert corners_report.alias_of(frequency) == pytest.approx(alias)


def test_stopband_tones_are_read_with_their_frequencies():
    tones = corners_report.stopband_tones(CASES / "stopband_post.txt")
    assert tones == {1.0e6: -52.269, 1.25e6: -64.116, 1.75e6: -50.317, 2.375e6: -50.416}


def test_a_missing_or_short_stopband_log_fails(tmp_path):
    with pytest.raises(corners_report.ReportError):
        corners_report.stopband_tones(tmp_path / "post.log")
    lines = (CASES / "stopband_post.txt").read_text().splitlines()
    (tmp_path / "post.log").write_text("\n".join(lines[:3]) + "\n")
    with pytest.raises(corners_report.ReportError):
        corners_report.stopband_tones(tmp_path / "post.log")


def test_a_missing_model_log_fails(tmp_path):
    with pytest.raises(corners_report.ReportError):
        corners_report.bench_figures(tmp_path)
    (tmp_path / "command.log").write_text("ota_gain_db = 66.2\naa_r_ohm = 2000\n")
    with pytest.raises(corners_report.ReportError):
        corners_report.bench_figures(tmp_path)


def test_antialias_corner_of_the_typical_rc():
    # 2.1 kOhm a leg against twice 9.2 pF differential plus 1 pF to ground
    parameters = {"aa_r_ohm": 2000.0, "aa_cdiff_ff": 9200.0, "aa_ccm_ff": 1000.0}
    assert corners_report.antialias_corner_hz(parameters) == pytest.approx(1 / (2 * math.pi * 2100 * 19.4e-12))
    assert corners_report.antialias_corner_hz(parameters) == pytest.approx(3.906e6, rel=1e-3)
