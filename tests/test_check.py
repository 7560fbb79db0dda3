"""merbit check, mc and perf on small runs of the real kit."""

import dataclasses
import json

import pytest

from merbit import check, decks, perf
from merbit.cli import main
from merbit.run import Runner, RunError
from merbit.spec import load_spec

from conftest import ROOT

SPEC = load_spec(ROOT / "signoff" / "sram8t.limits.toml")
DESIGN = ROOT / "design" / "sram8t.toml"


@pytest.fixture(scope="module")
def small(tmp_path_factory):
    cell = decks.cell_netlist(DESIGN)
    runner = Runner(folder=tmp_path_factory.mktemp("sim"))
    return check.evaluate(SPEC, cell, rows=["write_margin", "write_margin_mu_sigma"], samples=3,
                          runner=runner)


def test_corner_row_gives_worst_corner_and_worst_sample(small):
    result = next(r for r in small.results if r.row.name == "write_margin")
    assert result.where == min(result.corners, key=result.corners.get)
    assert len(result.corners) == 10
    runs = [r for r in small.runs if r["seed"] is not None]
    least = min(runs, key=lambda r: r["figures"]["margin_mv"])
    assert result.worst_sample == (least["seed"], least["figures"]["margin_mv"], least["where"])


def test_statistic_row_gives_greatest_sigma_over_mean(small):
    result = next(r for r in small.results if r.row.name == "write_margin_mu_sigma")
    assert [s.spread.count for s in result.spreads] == [3, 3]
    assert result.figure == max(s.spread.sigma_mean for s in result.spreads)
    assert {r["seed"] for r in small.runs if r["seed"] is not None} == {1, 2, 3}


def test_table_and_json_name_every_row(small):
    text = check.table(small)
    data = check.to_json(small)
    for name in ("write_margin", "write_margin_mu_sigma"):
        assert name in text
        assert name in data["rows"]
    assert data["rows"]["write_margin"]["worst_sample"]["seed"] in (1, 2, 3)
    json.dumps(data)


def test_cli_refuses_unknown_row_and_nokit(tmp_path, capsys):
    assert main(["check", str(DESIGN), "--rows", "snm"]) == 2
    assert "unknown row 'snm'" in capsys.readouterr().err
    limits = tmp_path / "limits.toml"
    limits.write_text((ROOT / "signoff" / "sram8t.limits.toml").read_text()
                      .replace('kit = "ihp-sg13g2"', 'kit = "nokit"'))
    assert main(["check", str(DESIGN), "--limits", str(limits)]) == 2
    assert "nokit" in capsys.readouterr().err


def test_mc_report_names_seeds_and_worst_sample(tmp_path):
    report, plot = tmp_path / "mc.md", tmp_path / "mc.png"
    assert main(["mc", str(DESIGN), "--rows", "write_margin_mu_sigma", "--samples", "3", "--seed", "5",
                 "--sim", str(tmp_path / "sim"), "--report", str(report), "--plot", str(plot)]) == 0
    text = report.read_text()
    assert "seeds 5 to 7" in text
    assert "commit" in text
    assert plot.stat().st_size > 10_000
    assert text.count("| write_margin_mu_sigma | ss_") == 2


def test_perf_latency_and_bare_run(tmp_path):
    ours, theirs = perf.latency(SPEC, decks.cell_netlist(DESIGN), "ss_cold", 1, tmp_path)
    assert 0 < theirs < 60 and 0 < ours < 60
    job = decks.stability_job(decks.cell_netlist(DESIGN), SPEC.corner("ss_cold"), "ss_cold", 1)
    broken = dataclasses.replace(job, text="* broken\n.lib nofile.lib x\n.end\n")
    with pytest.raises(RunError, match="seed 1: bare ngspice ended with status"):
        perf.bare_run(Runner(folder=tmp_path / "bare", jobs=1), broken)


def test_check_of_rows_without_a_deck_fails(capsys):
    assert main(["check", str(DESIGN), "--rows", "array_pattern"]) == 2
    assert "none of the rows asked for has a deck" in capsys.readouterr().err


def test_row_judged_on_fewer_samples_says_so(tmp_path, capsys):
    assert main(["check", str(DESIGN), "--rows", "disturb_snm_samples", "--samples", "3",
                 "--jobs", "2", "--sim", str(tmp_path)]) == 0
    line = next(l for l in capsys.readouterr().out.splitlines() if l.startswith("disturb_snm_samples"))
    assert "3 of the row's 40 samples" in line


def test_check_of_a_stretch_row_alone_fails_and_names_it(capsys):
    assert main(["check", str(DESIGN), "--rows", "cell_area_small"]) == 1
    out = capsys.readouterr().out
    assert "no binding row was judged" in out
    assert "stretch rows missed: cell_area_small" in out


def test_summary_names_missed_stretch_rows_beside_a_met_binding_row(capsys):
    assert main(["check", str(DESIGN), "--rows", "cell_area,cell_area_small"]) == 0
    last = capsys.readouterr().out.strip().splitlines()[-1]
    assert "every binding row met (1)" in last
    assert "stretch rows missed: cell_area_small" in last


def test_stretch_given_as_a_string_is_refused(tmp_path, capsys):
    limits = tmp_path / "limits.toml"
    text = (ROOT / "signoff" / "sram8t.limits.toml").read_text()
    limits.write_text(text.replace('name = "cell_area"\n', 'name = "cell_area"\nstretch = "false"\n', 1))
    assert main(["check", str(DESIGN), "--limits", str(limits), "--rows", "cell_area"]) == 2
    assert "stretch = 'false'" in capsys.readouterr().err
