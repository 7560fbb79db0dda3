"""The comparison of sigma/mean and read delay with signoff's, on made-up files."""

import json

import pytest

from merbit import crosscheck
from merbit.check import run_name
from merbit.cli import main
from merbit.spec import load_spec

from conftest import ROOT

LIMITS = ROOT / "signoff" / "sram8t.limits.toml"
SPEC = load_spec(LIMITS)
ROWS = [row for row in SPEC.rows.values() if row.statistic == "sigma/mean"]
LOW, HIGH = crosscheck.ratio_range(40, 40)
READ_DELAY = 1.717
SS_COLD = run_name(SPEC, SPEC.corner("ss_cold"))


def write_files(tmp_path, ratio=1.0, theirs_value=0.05, drop=None, where_text=None, value_text=None,
                read_ours=READ_DELAY * 0.88, read_theirs=READ_DELAY, theirs_count=40, ours_count=40):
    rows = {}
    lines = ["row,where,value,unit,netlist", "hold_snm,tt_cold,358.2,mV,layout"]
    items = [{"name": "hold_snm", "status": "pass", "text": "358.2 mV"}]

    # the read delay at ss_cold among others that must not be taken for it
    runs = [{"deck": "read", "where": "tt_cold", "seed": None, "seconds": 0.5, "figures": {"delay_ns": 0.71}},
            {"deck": "read", "where": SS_COLD, "seed": 3, "seconds": 0.5, "figures": {"delay_ns": 3.9}},
            {"deck": "stability", "where": SS_COLD, "seed": None, "seconds": 0.9, "figures": {"snm_mv": 350.0}},
            {"deck": "read", "where": SS_COLD, "seed": None, "seconds": 0.5, "figures": {"delay_ns": read_ours}}]
    lines.append("read_delay,tt_cold,0.804,ns,layout")
    if drop != ("read_delay", "ss_cold"):
        lines.append(f"read_delay,ss_cold,{read_theirs},ns,layout")
    lines.append("read_delay,ss_hot,1.412,ns,layout")
    items.append({"name": "read_delay", "status": "pass", "text": f"{read_theirs} ns (at most 2 ns)"})

    for row in ROWS:
        spreads = []
        for corner in SPEC.row_corners(row):
            spreads.append({"where": run_name(SPEC, corner), "count": ours_count, "sigma_mean": theirs_value * ratio})
            at = "".join(f" {key}={value:g}" for key, value in row.at.items())
            where = where_text.format(corner=corner.name) if where_text else f"{corner.name}{at}, sigma/mean of {theirs_count} samples"
            if (row.name, corner.name) != drop:
                lines.append(f'{row.name},"{where}",{value_text or theirs_value},,layout')
        rows[row.name] = {"spreads": spreads}
        if not row.stretch:
            items.append({"name": row.name, "status": "pass", "text": f"{theirs_value} (at most 0.25)"})
    check_json = tmp_path / "check.json"
    check_json.write_text(json.dumps({"rows": rows, "runs": runs}))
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
    check_json, folder = write_files(tmp_path, where_text="{corner}; forty samples")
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


def read_comparison(tmp_path, **options):
    return crosscheck.compare_delay(SPEC, *write_files(tmp_path, **options))


def test_read_delay_range():
    assert (crosscheck.READ_LOW, crosscheck.READ_HIGH) == (0.80, 1.05)


def test_read_delay_takes_the_nominal_run_and_line_at_ss_cold(tmp_path):
    comparison = read_comparison(tmp_path)
    assert (comparison.row, comparison.where) == ("read_delay", "ss_cold")
    assert comparison.ours == pytest.approx(READ_DELAY * 0.88)
    assert comparison.theirs == pytest.approx(READ_DELAY)
    assert comparison.passed


@pytest.mark.parametrize("ratio, passed", [(1.0499, True), (1.0501, False), (0.8001, True), (0.7999, False),
                                           (2.0, False), (0.5, False)])
def test_read_delay_just_inside_and_just_past_either_end(tmp_path, ratio, passed):
    assert read_comparison(tmp_path, read_ours=READ_DELAY * ratio).passed == passed


def test_missing_read_delay_of_signoff_fails(tmp_path):
    check_json, folder = write_files(tmp_path, drop=("read_delay", "ss_cold"))
    with pytest.raises(crosscheck.CrosscheckError, match="no line of read_delay at ss_cold"):
        crosscheck.compare_delay(SPEC, check_json, folder)


def test_missing_read_run_of_merbit_fails(tmp_path):
    check_json, folder = write_files(tmp_path)
    data = json.loads(check_json.read_text())
    data["runs"] = [run for run in data["runs"]
                    if not (run["deck"] == "read" and run["where"] == SS_COLD and run["seed"] is None)]
    check_json.write_text(json.dumps(data))
    with pytest.raises(crosscheck.CrosscheckError, match="no nominal read run at ss_cold"):
        crosscheck.compare_delay(SPEC, check_json, folder)

    check_json.write_text(json.dumps({"rows": data["rows"]}))
    with pytest.raises(crosscheck.CrosscheckError, match="no runs in the form merbit check writes"):
        crosscheck.compare_delay(SPEC, check_json, folder)


@pytest.mark.parametrize("options, message", [
    ({"read_ours": "abc"}, "not a positive number"),
    ({"read_theirs": "abc"}, "has value 'abc'"),
    ({"read_ours": 0.0}, "not a positive number"),
    ({"read_ours": -1.5}, "not a positive number"),
    ({"read_theirs": 0.0}, "not a positive number"),
    ({"read_theirs": -1.717}, "not a positive number"),
])
def test_garbled_or_non_positive_read_delay_fails(tmp_path, options, message):
    with pytest.raises(crosscheck.CrosscheckError, match=message):
        read_comparison(tmp_path, **options)


@pytest.mark.parametrize("who, options", [("signoff", {"theirs_count": 39}), ("merbit check", {"ours_count": 20}),
                                          ("signoff", {"theirs_count": 41})])
def test_a_spread_of_other_than_the_rows_sample_count_fails(tmp_path, who, options):
    with pytest.raises(crosscheck.CrosscheckError, match=f"{who} drew \\d+ samples, the row asks for 40"):
        crosscheck.compare(SPEC, *write_files(tmp_path, **options))


def append(folder, lines):
    values = folder / "spec" / "values.csv"
    values.write_text(values.read_text() + "".join(line + "\n" for line in lines))


@pytest.mark.parametrize("first, second", [("0.30", "0.05"), ("0.05", "0.30")], ids=["fail_then_pass", "pass_then_fail"])
def test_a_repeated_spread_fails_in_both_orders(tmp_path, first, second):
    check_json, folder = write_files(tmp_path, drop=("hold_snm_mu_sigma", "ss_cold"))
    append(folder, [f'hold_snm_mu_sigma,"ss_cold, sigma/mean of 40 samples",{first},,layout',
                    f'hold_snm_mu_sigma,"ss_cold, sigma/mean of 40 samples",{second},,schematic'])
    with pytest.raises(crosscheck.CrosscheckError):
        crosscheck.compare(SPEC, check_json, folder)
    (tmp_path / "b").mkdir()
    check_json, folder = write_files(tmp_path / "b", drop=("hold_snm_mu_sigma", "ss_cold"))
    append(folder, [f'hold_snm_mu_sigma,"ss_cold, sigma/mean of 40 samples",{first},,layout',
                    f'hold_snm_mu_sigma,"ss_cold, sigma/mean of 40 samples",{second},,layout'])
    with pytest.raises(crosscheck.CrosscheckError, match="2 lines of hold_snm_mu_sigma at ss_cold"):
        crosscheck.compare(SPEC, check_json, folder)


def test_a_spread_on_another_netlist_fails(tmp_path):
    check_json, folder = write_files(tmp_path, drop=("hold_snm_mu_sigma", "ss_cold"))
    append(folder, ['hold_snm_mu_sigma,"ss_cold, sigma/mean of 40 samples",0.05,,schematic'])
    with pytest.raises(crosscheck.CrosscheckError, match="netlist 'schematic', not the layout"):
        crosscheck.compare(SPEC, check_json, folder)


def test_a_values_table_without_its_netlist_column_fails(tmp_path):
    check_json, folder = write_files(tmp_path)
    values = folder / "spec" / "values.csv"
    values.write_text("\n".join(line.rsplit(",", 1)[0] for line in values.read_text().splitlines()) + "\n")
    with pytest.raises(crosscheck.CrosscheckError, match="netlist columns"):
        crosscheck.compare(SPEC, check_json, folder)


def test_two_read_delays_at_ss_cold_fail(tmp_path):
    check_json, folder = write_files(tmp_path)
    values = folder / "spec" / "values.csv"
    values.write_text(values.read_text() + "read_delay,ss_cold,1.8,ns,layout\n")
    with pytest.raises(crosscheck.CrosscheckError, match="2 lines of read_delay at ss_cold"):
        crosscheck.compare_delay(SPEC, check_json, folder)


@pytest.mark.parametrize("options, status", [
    ({}, 0),
    ({"read_ours": READ_DELAY * 0.7}, 1),
    ({"read_ours": READ_DELAY * 1.1}, 1),
    ({"ratio": 2.0}, 1),
    ({"drop": ("read_delay", "ss_cold")}, 2),
    ({"read_theirs": "abc"}, 2),
])
def test_command_exit_status(tmp_path, capsys, options, status):
    check_json, folder = write_files(tmp_path, **options)
    argv = ["crosscheck", "--check", str(check_json), "--signoff", str(folder), "--limits", str(LIMITS)]
    assert main(argv) == status
    if status < 2:
        assert "read_delay  ss_cold" in capsys.readouterr().out
