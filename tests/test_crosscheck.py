"""The comparison of sigma/mean with signoff's, on made-up files."""

import json

import pytest

from merbit import crosscheck
from merbit.check import run_name
from merbit.spec import load_spec

from conftest import ROOT

SPEC = load_spec(ROOT / "signoff" / "sram8t.limits.toml")
ROWS = [row for row in SPEC.rows.values() if row.statistic == "sigma/mean"]
LOW, HIGH = crosscheck.ratio_range(40, 40)


def write_files(tmp_path, ratio=1.0, theirs_value=0.05, drop=None, where_text=None, value_text=None):
    rows = {}
    lines = ["row,where,value,unit,netlist", "hold_snm,tt_cold,358.2,mV,layout"]
    items = [{"name": "hold_snm", "status": "pass", "text": "358.2 mV"}]
    for row in ROWS:
        spreads = []
        for corner in SPEC.row_corners(row):
            spreads.append({"where": run_name(SPEC, corner), "count": 40, "sigma_mean": theirs_value * ratio})
            at = "".join(f" {key}={value:g}" for key, value in row.at.items())
            where = where_text or f"{corner.name}{at}, sigma/mean of 40 samples"
            if (row.name, corner.name) != drop:
                lines.append(f'{row.name},"{where}",{value_text or theirs_value},,layout')
        rows[row.name] = {"spreads": spreads}
        if not row.stretch:
            items.append({"name": row.name, "status": "pass", "text": f"{theirs_value} (at most 0.25)"})
    check_json = tmp_path / "check.json"
    check_json.write_text(json.dumps({"rows": rows}))
    folder = tmp_path / "signoff"
    (folder / "spec").mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps({"checks": {"spec": {"items": items}}}))
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    return check_json, folder


def test_accepted_range_for_40_and_40_samples():
    # sqrt of the 0.15 % and 99.85 % points of F(39, 39)
    assert LOW == pytest.approx(0.6142, abs=1e-3)
    assert HIGH == pytest.approx(1.6280, abs=1e-3)
    assert HIGH < 2


def test_equal_spreads_pass(tmp_path):
    comparisons = crosscheck.compare(SPEC, *write_files(tmp_path))
    assert len(comparisons) == 2 * len(ROWS)
    assert all(c.passed for c in comparisons)


@pytest.mark.parametrize("ratio, passed", [(HIGH * 0.999, True), (HIGH * 1.001, False),
                                           (LOW * 1.001, True), (LOW * 0.999, False), (2.0, False), (0.5, False)])
def test_ratio_just_inside_and_just_past_either_end(tmp_path, ratio, passed):
    comparisons = crosscheck.compare(SPEC, *write_files(tmp_path, ratio=ratio))
    assert all(c.passed == passed for c in comparisons)


def test_missing_corner_of_signoff_fails(tmp_path):
    check_json, folder = write_files(tmp_path, drop=("hold_snm_mu_sigma", "ss_hot"))
    with pytest.raises(crosscheck.CrosscheckError, match="no spread of hold_snm_mu_sigma at ss_hot"):
        crosscheck.compare(SPEC, check_json, folder)


def test_missing_files_fail(tmp_path):
    check_json, folder = write_files(tmp_path)
    with pytest.raises(crosscheck.CrosscheckError, match="not found"):
        crosscheck.compare(SPEC, tmp_path / "absent.json", folder)
    (folder / "spec" / "values.csv").unlink()
    with pytest.raises(crosscheck.CrosscheckError, match="values not found"):
        crosscheck.compare(SPEC, check_json, folder)
    (folder / "report.json").unlink()
    with pytest.raises(crosscheck.CrosscheckError, match="signoff report not found"):
        crosscheck.compare(SPEC, check_json, folder)


def test_garbled_inputs_fail(tmp_path):
    check_json, folder = write_files(tmp_path, where_text="ss_cold; forty samples")
    with pytest.raises(crosscheck.CrosscheckError, match="cannot read where"):
        crosscheck.compare(SPEC, check_json, folder)

    (tmp_path / "b").mkdir()
    check_json, folder = write_files(tmp_path / "b", value_text="n/a")
    with pytest.raises(crosscheck.CrosscheckError, match="has value"):
        crosscheck.compare(SPEC, check_json, folder)

    check_json.write_text("{ not json")
    with pytest.raises(crosscheck.CrosscheckError, match="not valid JSON"):
        crosscheck.compare(SPEC, check_json, folder)

    check_json.write_text(json.dumps({"rows": {"hold_snm_mu_sigma": {"spreads": [{"where": "ss_cold"}]}}}))
    with pytest.raises(crosscheck.CrosscheckError, match="form merbit check writes"):
        crosscheck.compare(SPEC, check_json, folder)


def test_zero_spread_fails(tmp_path):
    with pytest.raises(crosscheck.CrosscheckError, match="not a positive number"):
        crosscheck.compare(SPEC, *write_files(tmp_path, theirs_value=0.0))


def test_report_without_the_binding_row_fails(tmp_path):
    check_json, folder = write_files(tmp_path)
    (folder / "report.json").write_text(json.dumps({"checks": {"spec": {"items": []}}}))
    with pytest.raises(crosscheck.CrosscheckError, match="no item hold_snm_mu_sigma"):
        crosscheck.compare(SPEC, check_json, folder)
