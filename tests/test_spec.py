"""Reading corners and rows from the limits file."""

import pytest

from merbit.spec import load_spec, SpecError

from conftest import ROOT

LIMITS = ROOT / "signoff" / "sram8t.limits.toml"


def test_limits_file_gives_ten_corners_and_the_rows():
    spec = load_spec(LIMITS)
    assert len(spec.corners) == 10
    assert spec.kit == "ihp-sg13g2"
    row = spec.row("write_margin")
    assert row.sense == "min" and row.limit == row.lower
    assert len(spec.row_corners(row)) == 10
    assert spec.row("read_delay").sense == "max"


def test_row_at_moves_supply_and_keeps_process():
    spec = load_spec(LIMITS)
    row = spec.row("write_margin_mu_sigma_0v65")
    corners = spec.row_corners(row)
    assert {c.name for c in corners} == {"ss_cold", "ss_hot"}
    assert all(c.vdd == 0.65 and c.process == "ss" for c in corners)
    assert spec.corner("ss_cold").vdd != 0.65


def write(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


CORNER = '[[corner]]\nname = "tt_cold"\nprocess = "tt"\nvdd = 0.8\ntemp = -40\n'
ROW = '[[spec]]\nname = "hold_snm"\nfigure = "hold.snm_mv"\nmin = 120\n'


def test_good_small_file_loads(tmp_path):
    spec = load_spec(write(tmp_path, 'kit = "ihp-sg13g2"\n' + CORNER + ROW))
    assert list(spec.rows) == ["hold_snm"]


@pytest.mark.parametrize("text, message", [
    ('kit = "ihp-sg13g2"\n[[corner]\nname = ', "not valid TOML"),
    ('kit = "nokit"\n' + CORNER + ROW, "unknown kit 'nokit'"),
    (CORNER + ROW, "no kit"),
    ('kit = "ihp-sg13g2"\n' + ROW, "no \\[\\[corner\\]\\]"),
    ('kit = "ihp-sg13g2"\n' + CORNER, "no \\[\\[spec\\]\\]"),
    ('kit = "ihp-sg13g2"\n' + CORNER + ROW + 'corners = ["tt_warm"]\n', "unknown corner 'tt_warm'"),
    ('kit = "ihp-sg13g2"\n' + CORNER.replace('"tt"', '"xx"') + ROW, "unknown process"),
    ('kit = "ihp-sg13g2"\n' + CORNER + ROW.replace("min = 120", 'min = "120"'), "not a number"),
    ('kit = "ihp-sg13g2"\n' + CORNER + ROW.replace("min = 120\n", ""), "neither min nor max"),
    ('kit = "ihp-sg13g2"\n' + CORNER + ROW + 'statistic = "median"\nsamples = 40\n', "statistic"),
    ('kit = "ihp-sg13g2"\n' + CORNER + ROW + 'statistic = "sigma/mean"\nsamples = 1\n', "fewer than 2"),
    ('kit = "ihp-sg13g2"\n' + CORNER + ROW + ROW, "given twice"),
    ('kit = "ihp-sg13g2"\n' + CORNER + ROW + 'stretch = "false"\n', "stretch = 'false'"),
    ('kit = "ihp-sg13g2"\n' + CORNER + ROW + 'stretch = 0\n', "stretch = 0"),
])
def test_bad_files_fail_with_a_message(tmp_path, text, message):
    with pytest.raises(SpecError, match=message):
        load_spec(write(tmp_path, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(SpecError, match="not found"):
        load_spec(tmp_path / "absent.toml")


def test_unknown_row_and_corner_fail():
    spec = load_spec(LIMITS)
    with pytest.raises(SpecError, match="unknown row 'snm'"):
        spec.row("snm")
    with pytest.raises(SpecError, match="unknown corner 'tt_warm'"):
        spec.corner("tt_warm")


def test_configuration_adds_own_rows_to_the_included_limits():
    spec = load_spec(ROOT / "signoff" / "sram8t.toml")
    assert spec.rows["disturb_snm"].lower == 20
    assert spec.rows["disturb_snm_samples"].samples == 40
    assert spec.rows["write_margin"].lower == 120
    assert len(spec.corners) == 10


def test_configuration_that_includes_itself_fails(tmp_path):
    folder = tmp_path / "signoff"
    folder.mkdir()
    config = folder / "loop.toml"
    config.write_text('include = "signoff/loop.toml"\nkit = "ihp-sg13g2"\n')
    with pytest.raises(SpecError, match="includes it in turn"):
        load_spec(config)


def test_missing_included_file_fails(tmp_path):
    folder = tmp_path / "signoff"
    folder.mkdir()
    config = folder / "top.toml"
    config.write_text('include = "signoff/none.limits.toml"\n')
    with pytest.raises(SpecError, match="not found"):
        load_spec(config)


@pytest.mark.parametrize("text, stretch", [("stretch = true\n", True), ("stretch = false\n", False), ("", False)])
def test_stretch_is_a_toml_boolean(tmp_path, text, stretch):
    spec = load_spec(write(tmp_path, 'kit = "ihp-sg13g2"\n' + CORNER + ROW + text))
    assert spec.row("hold_snm").stretch is stretch


def test_a_row_with_min_and_max_has_both_senses(tmp_path):
    spec = load_spec(write(tmp_path, 'kit = "ihp-sg13g2"\n' + CORNER + ROW + "max = 400\n"))
    row = spec.row("hold_snm")
    assert row.sense == "both"
    assert row.bounds == (120.0, 400.0)
