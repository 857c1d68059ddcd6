import pytest

from filtertools import common_mode


def test_a_corner_without_its_netlists_fails(tmp_path):
    (tmp_path / "corner").mkdir()
    (tmp_path / "corner" / "header.spice").write_text("* header\n")
    with pytest.raises(common_mode.CommonModeError):
        common_mode.measure(tmp_path / "corner", tmp_path)


def test_the_report_gives_each_offset_with_its_sign(tmp_path):
    rows = [("tt", (0.8858, 0.8939, 0.9)), ("ff_cold", (0.9912, 0.9871, 0.99))]
    common_mode.write_report(rows, "build", "a run", tmp_path / "common_mode.md")
    text = (tmp_path / "common_mode.md").read_text()
    assert "| tt | 0.9000 V | 0.8939 V | -6.1 mV | 0.8858 V | -8.1 mV |" in text
    assert "| ff_cold | 0.9900 V | 0.9871 V | -2.9 mV | 0.9912 V | +4.1 mV |" in text


def test_the_report_names_the_configuration_and_no_folder(tmp_path):
    rows = [("tt", (0.8858, 0.8939, 0.9))]
    common_mode.write_report(rows, "/scratch/ci/main/build/signoff/filter", "the CI run of commit abc1234",
                             tmp_path / "common_mode.md")
    text = (tmp_path / "common_mode.md").read_text()
    assert "the CI run of commit abc1234 (configuration signoff/filter.toml)" in text
    assert "/scratch" not in text
