"""merbit crossings: what it reads from signoff sim, the scaled netlists and the page."""

import importlib.util
import os
import stat
import subprocess
import sys

import pytest

from merbit import crossings, decoder
from merbit.crossings import CrossingError, Result, Run
from merbit.spec import load_spec

SUPPLY_TEXT = """\
hold tt_cold vdd=1.2: snm_left_mv=504.89, snm_right_mv=504.89, snm_mv=504.89
write sf_cold vdd=1.2: flip=0.35636, margin0_mv=356.36, margin1_mv=356.36, margin_mv=356.36
write sf_cold vdd=1.2 mismatch: flip=0.32037..0.41932(sigma 0.0209), margin_mv=320.37..398.33(sigma 18.1)
row write_margin, met: 356.3558 mV (at least 120) at sf_cold vdd=1.2; 3 values from 356.36 to 534.82
row read_delay, missed: 2.072827 ns (at most 2) at ss_cold
Not a sign-off. Extracted netlists; runs in build/crossings/x/spec
"""

NETLIST = """\
* sram8t_array_16x16, extracted by Magic
.subckt sram8t_array_16x16 A B VDD VSS
X0 A B VSS VSS sg13_lv_nmos ad=65.99999f pd=0.74u as=77.24999f ps=0.815u w=0.3u l=0.13u
Cw0 A B 2.0e-16
Cw1 A VSS 1.0e-15
.ends sram8t_array_16x16
"""


AT_1V2 = (("vdd", 1.2),)


# reading signoff sim's output

def test_figures_spreads_and_rows_are_read():
    figures, spreads, rows = crossings.parse(SUPPLY_TEXT)
    assert figures[("hold", "tt_cold", AT_1V2)]["snm_mv"] == 504.89
    assert figures[("write", "sf_cold", AT_1V2)]["margin_mv"] == 356.36
    assert spreads[("write", "sf_cold", AT_1V2)]["margin_mv"] == (320.37, 398.33, 18.1)
    assert rows == [("write_margin", "met", "356.3558 mV (at least 120) at sf_cold vdd=1.2; 3 values from 356.36 to 534.82"),
                    ("read_delay", "missed", "2.072827 ns (at most 2) at ss_cold")]


def test_range_on_a_plain_line_is_kept_as_least_and_greatest():
    text = "write_array ss_hot vdd=1.2: flip=0.45469..0.45470, margin_mv=454.69\nNot a sign-off.\n"
    figures, spreads, _ = crossings.parse(text)
    assert figures[("write_array", "ss_hot", AT_1V2)] == {"flip": (0.45469, 0.4547), "margin_mv": 454.69}
    assert spreads == {}


def test_line_without_supply_is_read():
    figures, _, _ = crossings.parse("read ss_cold: delay_ns=1.7177\nNot a sign-off.\n")
    assert figures[("read", "ss_cold", ())]["delay_ns"] == 1.7177


# each at a bench and corner that SUPPLY_TEXT has not printed, so that no line fails as a repeat
@pytest.mark.parametrize("line, message", [
    ("hold ff_hot vdd=1.2 snm_mv=504.89", "line we cannot read"),          # no colon
    ("hold ff_hot vdd=1.2: snm_mv=lots", "not a number"),
    ("hold ff_hot vdd=1.2: snm_mv=nan", "not a number"),
    ("write ss_cold vdd=1.2 mismatch: margin_mv=320.37..398.33(sigma nan)", "not a number"),
    ("hold ff_hot vdd=1.2: snm_mv", "figure we cannot read"),             # no value
    ("write ss_cold mismatch: margin_mv=320.37", "spread we cannot read"),  # without its range and sigma
    ("ERROR: ngspice stopped", "line we cannot read"),
])
def test_unreadable_line_fails(line, message):
    with pytest.raises(CrossingError, match=message):
        crossings.parse(SUPPLY_TEXT + line + "\n")


LEAK_COLD = "leak tt_hot temp=27.0 vdd=1.2: early_ua=0.0087782, late_ua=0.0087782, array_ua=0.0087782"
LEAK_HOT = "leak tt_hot temp=125.0 vdd=1.2: early_ua=0.42377, late_ua=0.42377, array_ua=0.42377"
LEAK_ROW = "row array_leakage, met: 0.4237748 uA (at most 2) at tt_hot temp=125.0 vdd=1.2; 2 values from 0.0087782 to 0.42377"


@pytest.mark.parametrize("lines", [(LEAK_COLD, LEAK_HOT), (LEAK_HOT, LEAK_COLD)])
def test_one_bench_and_corner_at_two_settings_keeps_both(lines):
    text = "\n".join([*lines, LEAK_ROW, "Not a sign-off."])
    figures, _, _ = crossings.parse(text)
    assert sorted(values["array_ua"] for key, values in figures.items() if key[:2] == ("leak", "tt_hot")) == [
        0.0087782, 0.42377]
    kept = {key[2]: values["array_ua"] for key, values in figures.items() if key[:2] == ("leak", "tt_hot")}
    assert kept == {(("temp", 27.0), ("vdd", 1.2)): 0.0087782, (("temp", 125.0), ("vdd", 1.2)): 0.42377}

    result = Result(Run("x", ("leak",), ("tt_hot",)), figures, {}, [], 0, 1.0)
    assert crossings.figure(result, "leak", "tt_hot", "array_ua", at={"temp": 27}) == 0.0087782
    assert crossings.figure(result, "leak", "tt_hot", "array_ua", at={"temp": "125", "vdd": 1.2}) == 0.42377
    with pytest.raises(CrossingError, match="2 settings"):
        crossings.figure(result, "leak", "tt_hot", "array_ua")
    with pytest.raises(CrossingError, match="no leak.array_ua at tt_hot temp=85"):
        crossings.figure(result, "leak", "tt_hot", "array_ua", at={"temp": 85})


def test_spreads_at_two_settings_keep_both():
    text = ("write sf_cold vdd=0.65 mismatch: margin_mv=120.5..180.25(sigma 11.2)\n"
            "write sf_cold vdd=1.2 mismatch: margin_mv=320.37..398.33(sigma 18.1)\nNot a sign-off.\n")
    _, spreads, _ = crossings.parse(text)
    result = Result(Run("x", ("write",), ("sf_cold",)), {}, spreads, [], 0, 1.0)
    assert crossings.spread_of(result, "write", "sf_cold", "margin_mv", at={"vdd": 0.65}) == (120.5, 180.25, 11.2)
    assert crossings.spread_of(result, "write", "sf_cold", "margin_mv", at={"vdd": 1.2}) == (320.37, 398.33, 18.1)
    with pytest.raises(CrossingError, match="2 settings"):
        crossings.spread_of(result, "write", "sf_cold", "margin_mv")


@pytest.mark.parametrize("lines, message", [
    ((LEAK_HOT, LEAK_HOT), "twice"),
    ((LEAK_HOT, LEAK_HOT.replace("temp=125.0", "temp=125")), "twice"),
    (("leak tt_hot temp=125.0 vdd=1.2: array_ua=0.42377, array_ua=0.5",), "twice on one line"),
    (("leak tt_hot temp=27 temp=125 vdd=1.2: array_ua=0.42377",), "cannot read"),
])
def test_repeated_bench_corner_and_setting_fails(lines, message):
    with pytest.raises(CrossingError, match=message):
        crossings.parse("\n".join([*lines, LEAK_ROW, "Not a sign-off."]))


def test_read_that_never_completed_is_kept_as_infinite():
    figures, _, _ = crossings.parse("read ss_cold: delay_ns=inf\nNot a sign-off.\n")
    assert figures[("read", "ss_cold", ())]["delay_ns"] == float("inf")


def test_output_cut_off_fails():
    with pytest.raises(CrossingError, match="did not finish"):
        crossings.parse(SUPPLY_TEXT.replace("Not a sign-off.", "row x, met: 1"))


def test_output_without_figures_fails():
    with pytest.raises(CrossingError, match="no figure"):
        crossings.parse("row read_delay, met: 1.7 ns\nNot a sign-off.\n")
    with pytest.raises(CrossingError):
        crossings.parse("")


# scaled wiring

def test_wiring_scaled_and_devices_kept(tmp_path):
    source = tmp_path / "a.spice"
    source.write_text(NETLIST)
    assert crossings.scale_wiring(source, tmp_path / "b" / "a.spice", 1.15) == 2
    out = (tmp_path / "b" / "a.spice").read_text().splitlines()
    assert "Cw0 A B 2.3e-16" in out
    assert "Cw1 A VSS 1.15e-15" in out
    assert [line for line in out if line.startswith("X0")] == [NETLIST.splitlines()[2]]


def test_wiring_lowered(tmp_path):
    source = tmp_path / "a.spice"
    source.write_text(NETLIST)
    crossings.scale_wiring(source, tmp_path / "c.spice", 0.85)
    assert "Cw1 A VSS 8.5e-16" in (tmp_path / "c.spice").read_text()


@pytest.mark.parametrize("extra", ["C9 A B 1f", "Cw2 A B", "Cw3 A B one"])
def test_capacitor_that_cannot_be_scaled_fails(tmp_path, extra):
    source = tmp_path / "a.spice"
    source.write_text(NETLIST.replace(".ends", extra + "\n.ends"))
    with pytest.raises(CrossingError):
        crossings.scale_wiring(source, tmp_path / "b.spice", 1.15)


def test_netlist_without_wiring_fails(tmp_path):
    source = tmp_path / "a.spice"
    source.write_text("\n".join(line for line in NETLIST.splitlines() if not line.startswith("Cw")))
    with pytest.raises(CrossingError, match="no wiring"):
        crossings.scale_wiring(source, tmp_path / "b.spice", 1.15)


def test_missing_netlist_or_bad_factor_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        crossings.scale_wiring(tmp_path / "none.spice", tmp_path / "b.spice", 1.15)
    source = tmp_path / "a.spice"
    source.write_text(NETLIST)
    with pytest.raises(CrossingError):
        crossings.scale_wiring(source, tmp_path / "b.spice", 0)


def test_resistor_count_needs_resistors(tmp_path):
    path = tmp_path / "a.spice"
    path.write_text(NETLIST)
    with pytest.raises(CrossingError, match="no resistor"):
        crossings.network_counts(path)
    path.write_text(NETLIST.replace(".ends", "Rw0 A A_1 12.5\n.ends"))
    assert crossings.network_counts(path) == "1 resistors and 2 capacitors"


def test_blank_lines_are_no_elements(tmp_path):
    path = tmp_path / "a.spice"
    path.write_text(NETLIST.replace("\n", "\n\n"))
    with pytest.raises(CrossingError, match="no resistor"):
        crossings.network_counts(path)
    path.write_text(NETLIST.replace(".ends", "Rw0 A A_1 12.5\n\n  \n.ends").replace("\n", "\n\n"))
    assert crossings.network_counts(path) == "1 resistors and 2 capacitors"


def test_resistors_without_capacitors_fail(tmp_path):
    path = tmp_path / "a.spice"
    path.write_text("\n".join(line for line in NETLIST.splitlines() if not line.startswith("Cw"))
                    .replace(".ends", "Rw0 A A_1 12.5\n.ends"))
    with pytest.raises(CrossingError, match="no capacitor"):
        crossings.network_counts(path)


@pytest.mark.parametrize("extra", ["Rw0 A A_1", "Rw0", "Cw9 A"])
def test_garbled_element_in_the_count_fails(tmp_path, extra):
    path = tmp_path / "a.spice"
    path.write_text(NETLIST.replace(".ends", f"Rw1 A A_1 12.5\n{extra}\n.ends"))
    with pytest.raises(CrossingError, match="cannot read"):
        crossings.network_counts(path)


def test_count_of_a_missing_netlist_fails(tmp_path):
    with pytest.raises(CrossingError, match="missing"):
        crossings.network_counts(tmp_path / "none.spice")


# where the read delay reaches its limit

def test_fail_point_between_the_straddling_points():
    points = [(1.0, 1.7), (1.2, 1.9), (1.3, 2.1)]
    assert crossings.fail_point(points, 2.0) == pytest.approx((1.25, 1.25))
    assert crossings.fail_point(list(reversed(points)), 2.0) == pytest.approx((1.25, 1.25))


def test_fail_point_just_past_and_not_reached():
    assert crossings.fail_point([(1.0, 1.7), (1.3, 2.0001)], 2.0) == pytest.approx((1.3, 1.3), abs=1e-3)
    assert crossings.fail_point([(1.0, 1.7), (1.3, 1.9999)], 2.0) is None
    assert crossings.fail_point([(1.0, 1.7), (1.3, 2.0)], 2.0) is None


SWEEP_WITHOUT_READ = [(1.0, 1.7177), (1.15, 1.8951), (1.2, 1.95), (1.25, float("inf")), (1.3, float("inf"))]


def test_read_that_never_completes_gives_a_bound():
    assert crossings.fail_point(SWEEP_WITHOUT_READ, 2.0) == (1.2, 1.25)
    assert crossings.fail_point(list(reversed(SWEEP_WITHOUT_READ)), 2.0) == (1.2, 1.25)


def test_bound_just_past_the_limit():
    assert crossings.fail_point([(1.0, 1.7), (1.2, 2.0), (1.25, float("inf"))], 2.0) == (1.2, 1.25)
    low, high = crossings.fail_point([(1.0, 1.7), (1.2, 2.0001), (1.25, float("inf"))], 2.0)
    assert low == high == pytest.approx(1.2, abs=1e-3)


def test_first_factor_past_the_limit_is_taken_in_either_order():
    points = [(1.0, 1.7), (1.1, 2.3), (1.2, 1.9), (1.3, float("inf"))]
    assert crossings.fail_point(points, 2.0) == pytest.approx((1.05, 1.05))
    assert crossings.fail_point(list(reversed(points)), 2.0) == pytest.approx((1.05, 1.05))
    points = [(1.0, 1.7), (1.1, float("inf")), (1.2, 1.9), (1.3, 2.3)]
    assert crossings.fail_point(points, 2.0) == (1.0, 1.1)
    assert crossings.fail_point(list(reversed(points)), 2.0) == (1.0, 1.1)


@pytest.mark.parametrize("points, message", [
    ([], "no point"),
    ([(1.0, 1.7), (1.2, float("nan"))], "no delay"),
    ([(1.0, 1.7), (1.2, -0.1)], "no delay"),
    ([(1.0, 1.7), (1.2, float("-inf"))], "no delay"),
    ([(1.0, 1.7), (1.2, 1.9), (1.2, 2.1)], "twice"),
    ([(1.0, 2.0001), (1.2, 2.1)], "least factor"),
    ([(1.0, float("inf")), (1.2, 1.9)], "least factor"),
])
def test_sweep_that_cannot_place_the_fail_point_fails(points, message):
    with pytest.raises(CrossingError, match=message):
        crossings.fail_point(points, 2.0)


# running signoff sim

@pytest.fixture
def fake_signoff(tmp_path, monkeypatch):
    """A signoff on PATH that prints $FAKE_TEXT and exits with $FAKE_STATUS."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "signoff"
    script.write_text('#!/bin/sh\nprintf "%s" "$FAKE_TEXT"\nexit "$FAKE_STATUS"\n')
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return tmp_path


def test_missed_row_with_status_one_is_a_result(fake_signoff, monkeypatch):
    monkeypatch.setenv("FAKE_TEXT", SUPPLY_TEXT)
    monkeypatch.setenv("FAKE_STATUS", "1")
    result = crossings.simulate(Run("x", ("read",), ("ss_cold",)), fake_signoff, 1)
    assert result.status == 1
    assert ("read_delay", "missed", "2.072827 ns (at most 2) at ss_cold") in result.rows


def test_failed_status_without_missed_row_fails(fake_signoff, monkeypatch):
    monkeypatch.setenv("FAKE_TEXT", SUPPLY_TEXT.replace("missed", "met"))
    monkeypatch.setenv("FAKE_STATUS", "2")
    with pytest.raises(CrossingError, match="status 2"):
        crossings.simulate(Run("x", ("read",), ("ss_cold",)), fake_signoff, 1)


def test_crashed_signoff_fails(fake_signoff, monkeypatch):
    monkeypatch.setenv("FAKE_TEXT", "Traceback (most recent call last):\n")
    monkeypatch.setenv("FAKE_STATUS", "1")
    with pytest.raises(CrossingError, match="cannot read"):
        crossings.simulate(Run("x", ("read",), ("ss_cold",)), fake_signoff, 1)


# the page

def settings_of(run, bench):
    """The settings signoff sim prints for a bench of a planned run; the leak row adds its own 27 C."""
    at = " ".join(run.at)
    if bench == "leak" and "temp=" not in at:
        at += " temp=27"
    return crossings.settings(at)


def set_read_delay(results, names, delay):
    for result in results:
        if result.run.name in names:
            result.figures[("read", "ss_cold", ())]["delay_ns"] = delay


def results_for_page(corners, rc_delay=1.7223):
    def result(run, figures, rows=(), spreads=None):
        return Result(run, figures, spreads or {}, list(rows), 0, 1.0)

    out = []
    for run in crossings.plan(corners):
        figures = {}
        for bench in run.benches:
            for corner in run.corners:
                keys = crossings.FULL_DECODE if run.name == "decode_full" else crossings.SHOWN[bench]
                figures[(bench, corner, settings_of(run, bench))] = {key: 1.0 for key in keys}
        if run.name == "supply":
            rows = [("hold_snm", "met", "423.6 mV (at least 120) at ff_hot vdd=1.2"),
                    ("hold_snm_mu_sigma_0v65", "met", "0.019 at fs_hot vdd=1.2"),
                    ("array_leakage", "met", "0.0711 uA (at most 2) at ff_cold temp=27 vdd=1.2")]
            out.append(result(run, figures, rows))
        elif run.name == "mismatch":
            spreads = {(bench, corner, AT_1V2): {crossings.SHOWN[bench][0]: (100.0, 200.0, 9.0)}
                       for bench, corner in crossings.MISMATCH}
            out.append(result(run, figures, spreads=spreads))
        else:
            delays = {"read_1.00": 1.7177, "wiring_high": 1.8951, "read_1.20": 1.95, "read_1.25": 2.01,
                      "read_1.30": 2.0728, "rc_read": rc_delay, "rc_signals": 1.7200}
            if run.name in delays:
                figures[("read", "ss_cold", ())]["delay_ns"] = delays[run.name]
            out.append(result(run, figures))
    return out


def page_info(results):
    return {"command": "make crossings", "commit": "abc1234", "jobs": 8, "minutes": 1.0,
            "commands": {r.run.name: crossings.command(r.run, "build/crossings/" + r.run.name, 8) for r in results},
            "rc_counts": "1 resistors and 2 capacitors"}


def test_page_names_run_rows_and_fail_point():
    spec = load_spec("signoff/sram8t.toml")
    results = results_for_page(spec.corners)
    text = crossings.page(results, spec, page_info(results))
    assert "at commit abc1234" in text
    assert "| `hold_snm` | met | 423.6 mV (at least 120) at ff_hot vdd=1.2 |" in text
    assert "hold_snm_mu_sigma_0v65" not in text
    assert "| `array_leakage` | met |" in text
    assert "a factor of 1.242" in text
    assert "fails the 2 ns of `read_delay` at 1.15 times the wiring (`merbit:crossing:read_decoder_rwl`" in text
    assert "| resistance and capacitance | 1.7223 |" in text
    assert "Resistance moves the delay by +0.27 % (+4.6 ps), of which the supply nets take +2.3 ps" in text


def test_page_bounds_a_read_that_never_completes():
    spec = load_spec("signoff/sram8t.toml")
    results = results_for_page(spec.corners)
    set_read_delay(results, ("read_1.25", "read_1.30"), float("inf"))
    text = crossings.page(results, spec, page_info(results))
    assert "| 1.20 | 1.9500 |" in text
    assert "| 1.25 | never completed |" in text
    assert "fails between factors 1.20 and 1.25, 20 to 25 % more wiring capacitance" in text
    assert "a factor of 1.200" not in text


def test_page_with_the_read_met_at_every_factor():
    spec = load_spec("signoff/sram8t.toml")
    results = results_for_page(spec.corners)
    set_read_delay(results, ("read_1.25", "read_1.30"), 1.99)
    text = crossings.page(results, spec, page_info(results))
    assert "The delay meets 2 ns at every factor up to 1.30." in text


def test_page_tables_leakage_at_both_temperatures():
    spec = load_spec("signoff/sram8t.toml")
    results = results_for_page(spec.corners)
    supply = next(r for r in results if r.run.name == "supply")
    hot = next(r for r in results if r.run.name == "leak_hot")
    supply.figures[("leak", "tt_hot", (("temp", 27.0), ("vdd", 1.2)))]["array_ua"] = 0.008413
    hot.figures[("leak", "tt_hot", (("temp", 125.0), ("vdd", 1.2)))]["array_ua"] = 0.423
    text = crossings.page(results, spec, page_info(results))
    assert "| Corner | leak array_ua at 27 C | leak array_ua at 125 C |" in text
    assert "| tt_hot | 0.008413 | 0.423 |" in text

    # the table at 1.2 V has one leak column, so a second temperature there fails the page
    supply.figures[("leak", "tt_hot", (("temp", 125.0), ("vdd", 1.2)))] = {"array_ua": 0.5}
    with pytest.raises(CrossingError, match=r"supply: leak.array_ua at tt_hot was printed at 2 settings "
                                            r"\(temp=27 vdd=1.2; temp=125 vdd=1.2\)"):
        crossings.page(results, spec, page_info(results))


def _drop_spreads(results):
    next(r for r in results if r.run.name == "mismatch").spreads.clear()


def _drop_figures(name):
    return lambda results: next(r for r in results if r.run.name == name).figures.clear()


def _drop_rbl_leak(results):
    del next(r for r in results if r.run.name == "supply").figures[("rbl_leak", "ff_hot", AT_1V2)]["leak0_na"]


@pytest.mark.parametrize("drop, message", [
    (_drop_spreads, "no spread"),
    (_drop_figures("read_1.25"), "read_1.25: no read.delay_ns at ss_cold"),
    (_drop_figures("rc_read"), "rc_read: no read.delay_ns"),
    (_drop_rbl_leak, "supply: no rbl_leak.leak0_na at ff_hot"),
])
def test_page_with_a_figure_missing_fails(drop, message):
    spec = load_spec("signoff/sram8t.toml")
    results = results_for_page(spec.corners)
    drop(results)
    with pytest.raises(CrossingError, match=message):
        crossings.page(results, spec, page_info(results))


def test_hot_leakage_runs_at_the_hot_corners_with_both_settings():
    spec = load_spec("signoff/sram8t.toml")
    run = next(run for run in crossings.plan(spec.corners) if run.name == "leak_hot")
    assert run.corners == ("tt_hot", "ss_hot", "ff_hot", "sf_hot", "fs_hot")
    line = crossings.command(run, "out", 2)
    assert line[line.index("--at") + 1] == "vdd=1.2"
    assert line[len(line) - line[::-1].index("--at")] == "temp=125"


RC_NETLIST = """\
.subckt sram8t_array_16x16 RBL15 VDD VSS
X0 RBL15 q VSS__label48xt1 VSS sg13_lv_nmos w=0.3u l=0.13u
Rw0 VSS VSS__label48xt1 12.5
Rw1 VSS__label48xt1 VSS__label48xt2 6.0e8
Rw2 RBL15 RBL15__label3xt1 40
Cw0 VSS__label48xt2 RBL15__label3xt1 1.0e-16
Cw1 VSS__label48xt1 VSS 2.0e-16
.ends sram8t_array_16x16
"""


def test_supply_resistance_shorted_and_signal_resistance_kept(tmp_path):
    source = tmp_path / "rc.spice"
    source.write_text(RC_NETLIST)
    assert crossings.short_nets(source, tmp_path / "s.spice", ("VDD", "VSS")) == 2
    out = (tmp_path / "s.spice").read_text().splitlines()
    assert "X0 RBL15 q VSS VSS sg13_lv_nmos w=0.3u l=0.13u" in out
    assert "Rw2 RBL15 RBL15__label3xt1 40" in out
    assert "Cw0 VSS RBL15__label3xt1 1.0e-16" in out
    assert not [line for line in out if line.startswith(("Rw0", "Rw1", "Cw1"))]


def test_shorting_a_net_without_resistance_fails(tmp_path):
    source = tmp_path / "rc.spice"
    source.write_text(RC_NETLIST)
    with pytest.raises(CrossingError, match="no resistor on WWL0"):
        crossings.short_nets(source, tmp_path / "s.spice", ("WWL0",))
    source.write_text(RC_NETLIST.replace("Rw2 RBL15 RBL15__label3xt1 40", "Rw2 RBL15 40"))
    with pytest.raises(CrossingError, match="cannot read"):
        crossings.short_nets(source, tmp_path / "s.spice", ("VSS",))



def test_run_that_judges_no_row_fails(fake_signoff, monkeypatch):
    monkeypatch.setenv("FAKE_TEXT", "read ss_cold: delay_ns=1.7177\nNot a sign-off.\n")
    monkeypatch.setenv("FAKE_STATUS", "0")
    with pytest.raises(CrossingError, match="judged no row"):
        crossings.simulate(Run("x", ("read",), ("ss_cold",)), fake_signoff, 1)


def test_decoder_runs_scale_the_deck_wiring_at_the_wiring_corners():
    spec = load_spec("signoff/sram8t.toml")
    runs = {run.name: run for run in crossings.plan(spec.corners)}
    assert "decode" in runs["supply"].benches
    assert (runs["decode_high"].wiring, runs["decode_high"].corners) == ("1.15", ("ss_cold", "sf_cold"))
    assert (runs["decode_low"].wiring, runs["decode_low"].corners) == ("0.85", ("ff_hot",))
    assert (runs["decode_glitch"].wiring, runs["decode_glitch"].corners) == ("1.15", ("ff_hot", "sf_hot"))
    assert runs["decode_kpex"].wiring == "0.71"
    line = crossings.command(runs["decode_high"], "out", 2)
    assert line[2] == "signoff/crossings_decode.toml"
    assert line[line.index("-D") + 1] == "wiring=1.15"


def test_page_tables_the_decoder_on_scaled_wiring():
    spec = load_spec("signoff/sram8t.toml")
    results = results_for_page(spec.corners)
    text = crossings.page(results, spec, page_info(results))
    assert "| 1.15 | sf_cold | 1 | 1 | 1 |" in text
    assert "| 1.15 | sf_hot | 1 | 1 | 1 |" in text
    assert "| 0.71 | ff_hot | 1 | 1 | 1 |" in text
    next(r for r in results if r.run.name == "decode_low").figures.clear()
    with pytest.raises(CrossingError, match="decode_low: no decode.delay_ns at ff_hot"):
        crossings.page(results, spec, page_info(results))


def test_full_decode_bench_runs_at_every_corner_on_the_full_stimulus(tmp_path):
    spec = load_spec("signoff/sram8t.toml")
    runs = {run.name: run for run in crossings.plan(spec.corners)}
    full = runs["decode_full"]
    assert (full.config, full.wiring, full.corners) == (crossings.DECODE_CONFIG, "1.00", tuple(spec.corners))
    deck = tmp_path / "decode.sp"
    done = subprocess.run([sys.executable, "tests/cases/make_decode.py", "--wiring", full.wiring, "--stimulus", "full",
                           "--out", str(deck)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert decoder.stimulus_of(deck.read_text()) == "full"


def test_page_tables_the_full_decode_bench_at_every_corner():
    spec = load_spec("signoff/sram8t.toml")
    results = results_for_page(spec.corners)
    text = crossings.page(results, spec, page_info(results))
    assert "## Full decode bench" in text
    for corner in spec.corners:
        assert f"| {corner} | 1 | 1 | 1 | 1 | 1 | 1 | 1 |" in text
    full = next(r for r in results if r.run.name == "decode_full")
    del full.figures[("decode", "fs_hot", ())]["release_ns"]
    with pytest.raises(CrossingError, match="decode_full: no decode.release_ns at fs_hot"):
        crossings.page(results, spec, page_info(results))


def test_blank_lines_are_kept_and_not_read_as_elements(tmp_path):
    source = tmp_path / "rc.spice"
    source.write_text(RC_NETLIST.replace("Rw2 RBL15", "\nRw2 RBL15").replace("Cw1 ", "\n\nCw1 "))
    assert crossings.short_nets(source, tmp_path / "s.spice", ("VDD", "VSS")) == 2
    assert crossings.scale_wiring(source, tmp_path / "w.spice", 1.15) == 2
    assert (tmp_path / "w.spice").read_text().count("\n\n") == 2


# the decoder's own wiring in the scaled decode decks

DECODER_PORTS = (["A0", "A1", "A2", "A3", "WE", "RE"] + [f"{kind}{row}" for row in range(16) for kind in ("WWL", "RWL")]
                 + ["VDD", "VSS", "VRWL"])
DECODER_NETLIST = f"""\
* sram8t_dec4to16, extracted by Magic
.subckt sram8t_dec4to16 {' '.join(DECODER_PORTS)}
X0 VSS A0 a0_b VSS sg13_lv_nmos w=0.49u l=0.13u
Cw0 A0 A1 8.0e-15
Cw1 A0 a0_b 2.0e-15
Cw2 m0 VSS 4.0e-16
Cw3 WWL3 wwl3_g 1.0f
Cw4 RWL15 VRWL 300a
Cw5 net_16_565_12_88 wwl3_g 5.0e-18
.ends sram8t_dec4to16
"""
# each capacitor above on the bench's nodes, with its value in fF
ON_THE_BENCH = {"cdec0": ("a0", "a1", 8.0), "cdec1": ("a0", "xdec.a0_b", 2.0), "cdec2": ("xdec.m0", "0", 0.4),
                "cdec3": ("wwl3", "xdec.wwl3_g", 1.0), "cdec4": ("rwl15", "vrwl", 0.3),
                "cdec5": ("xdec.net_16_565_12_88", "xdec.wwl3_g", 0.005)}


@pytest.fixture(scope="module")
def make_decode():
    spec = importlib.util.spec_from_file_location("make_decode", "tests/cases/make_decode.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def type_decode(make_decode, capsys, tmp_path, wiring, netlist=DECODER_NETLIST):
    """make_decode.py's status and complaint, and the deck it was to write."""
    extraction = tmp_path / "sram8t_dec4to16.spice"
    if netlist is not None:
        extraction.write_text(netlist)
    deck = tmp_path / f"decode_{wiring}.sp"
    status = make_decode.main(["--wiring", wiring, "--stimulus", "full", "--out", str(deck), "--scale-decoder",
                               "--extraction", str(extraction)])
    return status, capsys.readouterr().err, deck


@pytest.mark.parametrize("wiring", ["1.15", "0.85"])
def test_scaled_deck_adds_the_rest_of_every_decoder_capacitor_on_its_nodes(make_decode, capsys, tmp_path, wiring):
    status, complaint, deck = type_decode(make_decode, capsys, tmp_path, wiring)
    assert status == 0, complaint
    added = {}
    for line in deck.read_text().splitlines():
        if line.startswith("cdec"):
            name, a, b, value = line.split()
            assert value.endswith("f")
            added[name] = (a, b, float(value[:-1]))
    assert set(added) == set(ON_THE_BENCH)
    for name, (a, b, femtofarads) in ON_THE_BENCH.items():
        assert added[name][:2] == (a, b)
        assert added[name][2] == pytest.approx((float(wiring) - 1) * femtofarads, rel=1e-5)
    # the decoder itself is still instantiated whole, for signoff to fill in with its extraction
    assert deck.read_text().count(" sram8t_dec4to16\n") == 1


def test_deck_at_factor_one_adds_nothing(make_decode, capsys, tmp_path):
    status, complaint, deck = type_decode(make_decode, capsys, tmp_path, "1.00")
    assert status == 0, complaint
    plain = tmp_path / "plain.sp"
    assert make_decode.main(["--wiring", "1.00", "--stimulus", "full", "--out", str(plain)]) == 0
    assert "cdec" not in deck.read_text()
    assert deck.read_text() == plain.read_text()


@pytest.mark.parametrize("netlist, message", [
    (None, "is missing"),
    ("", "no subcircuit sram8t_dec4to16"),
    (DECODER_NETLIST.replace(".subckt sram8t_dec4to16", ".subckt sram8t_array_16x16"), "no subcircuit"),
    (DECODER_NETLIST.replace(" VRWL\n", "\n", 1), "has 40 ports, and the deck's xdec connects 41"),
    (DECODER_NETLIST.replace("2.0e-15", "lots"), "has no value"),
    (DECODER_NETLIST.replace("Cw2 m0 VSS 4.0e-16", "Cw2 m0 VSS"), "has no value"),
    (DECODER_NETLIST.replace("Cw5 net_16_565_12_88", "Cw5 A0_B"), "differ only in case"),
    ("\n".join(line for line in DECODER_NETLIST.splitlines() if not line.startswith("Cw")), "holds no capacitor"),
])
def test_missing_or_garbled_extraction_fails(make_decode, capsys, tmp_path, netlist, message):
    for wiring in ("1.15", "1.00"):
        status, complaint, deck = type_decode(make_decode, capsys, tmp_path, wiring, netlist=netlist)
        assert status == 1
        assert message in complaint
        assert not deck.exists()


def test_extraction_without_scaling_the_decoder_is_refused(make_decode, capsys, tmp_path):
    status = make_decode.main(["--wiring", "1.15", "--out", str(tmp_path / "d.sp"),
                               "--extraction", str(tmp_path / "x.spice")])
    assert status == 1
    assert "--scale-decoder" in capsys.readouterr().err


def test_crossings_scale_the_decoder_on_every_scaled_decode_run():
    spec = load_spec("signoff/sram8t.toml")
    wirings = {run.wiring for run in crossings.plan(spec.corners) if run.wiring}
    assert wirings == {"1.00", "1.15", "0.85", "0.71"}
    for wiring in wirings:
        line = crossings.decode_deck_command(wiring, "decode.sp", "build/crossings/sram8t_dec4to16_c.spice")
        if wiring == "1.00":
            assert "--scale-decoder" not in line
        else:
            assert line[line.index("--scale-decoder"):] == ["--scale-decoder", "--extraction",
                                                            "build/crossings/sram8t_dec4to16_c.spice"]


def test_page_says_the_factor_scales_the_decoder_as_well():
    spec = load_spec("signoff/sram8t.toml")
    results = results_for_page(spec.corners)
    text = crossings.page(results, spec, page_info(results))
    section = text[text.index("## Decoder on scaled wiring"):]
    assert "The factor applies to the decoder's own extracted capacitors as well." in section
