import re

import pytest

from merbit.design import DesignError, load_sizes

SIZES = {
    "T1": (0.30, 0.13), "T2": (0.30, 0.13),
    "T3": (0.15, 0.13), "T5": (0.15, 0.13),
    "T4": (0.30, 0.13), "T6": (0.30, 0.13),
    "T7": (0.30, 0.13), "T8": (0.30, 0.13),
}

PAIR_OF = {"T1": "T2", "T2": "T1", "T3": "T5", "T5": "T3",
           "T4": "T6", "T6": "T4", "T7": "T8", "T8": "T7"}


def design_text(sizes=SIZES, kit="ihp-sg13g2", extra=""):
    lines = [f'kit = "{kit}"', ""]
    for name in sorted(sizes):
        w, l = sizes[name]
        lines += [f"[{name}]", f"w = {w}", f"l = {l}", ""]
    return "\n".join(lines) + extra


def write_design(tmp_path, text, name="sram8t.toml"):
    path = tmp_path / name
    path.write_text(text)
    return path


def resized(name, w=None, l=None):
    """Sizes with one device and its mirror partner changed together."""
    sizes = dict(SIZES)
    for device in (name, PAIR_OF[name]):
        old_w, old_l = sizes[device]
        sizes[device] = (old_w if w is None else w, old_l if l is None else l)
    return sizes


def netlist_devices(path):
    devices = {}
    for line in path.read_text().splitlines():
        if line.startswith("XT"):
            fields = line.split()
            devices[fields[0]] = fields
    return devices


# broken design files

BROKEN = {
    "garbled": (design_text() + "\n[T9\nw = = 0.3\n", "not valid TOML"),
    "unknown device": (design_text(extra="\n[T9]\nw = 0.30\nl = 0.13\n"), "unknown device T9"),
    "unknown kit": (design_text(kit="nokit"), "unknown kit 'nokit'"),
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_file_is_refused(tmp_path, case):
    text, message = BROKEN[case]
    path = write_design(tmp_path, text)
    with pytest.raises(DesignError, match=re.escape(message)):
        load_sizes(path)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(DesignError, match="design file not found"):
        load_sizes(tmp_path / "absent.toml")


@pytest.mark.parametrize("case", sorted(BROKEN) + ["missing file"])
def test_make_cells_fails_on_broken_file(tmp_path, capsys, make_cells, case):
    if case == "missing file":
        path, message = tmp_path / "absent.toml", "design file not found"
    else:
        text, message = BROKEN[case]
        path = write_design(tmp_path, text)
    out = tmp_path / "cells"

    status = make_cells.main(["--design", str(path), "--out", str(out)])

    assert status != 0
    assert message in capsys.readouterr().err
    assert not (out / "sram8t_cell.spice").exists()


# size limits and grid

@pytest.mark.parametrize("device, w, l", [
    ("T1", 0.15, None),
    ("T4", None, 0.13),
    ("T7", None, 1.0),
])
def test_sizes_at_limit_pass(tmp_path, device, w, l):
    path = write_design(tmp_path, design_text(resized(device, w, l)))
    sizes = load_sizes(path)
    expected_w, expected_l = resized(device, w, l)[device]
    assert sizes[device].w == pytest.approx(expected_w)
    assert sizes[device].l == pytest.approx(expected_l)


@pytest.mark.parametrize("device, w, l, message", [
    ("T1", 0.145, None, "T1.w = 0.145 is below 0.15 um"),
    ("T4", None, 0.125, "T4.l = 0.125 is outside 0.13 to 1.0 um"),
    ("T7", None, 1.005, "T7.l = 1.005 is outside 0.13 to 1.0 um"),
    ("T3", None, 0.12, "T3.l = 0.12 is outside 0.13 to 1.0 um"),
])
def test_sizes_past_limit_fail(tmp_path, device, w, l, message):
    path = write_design(tmp_path, design_text(resized(device, w, l)))
    with pytest.raises(DesignError, match=re.escape(message)):
        load_sizes(path)


@pytest.mark.parametrize("device, w, l, message", [
    ("T1", 0.302, None, "T1.w = 0.302 is off the 5 nm grid"),
    ("T7", None, 0.131, "T7.l = 0.131 is off the 5 nm grid"),
])
def test_off_grid_sizes_fail(tmp_path, device, w, l, message):
    path = write_design(tmp_path, design_text(resized(device, w, l)))
    with pytest.raises(DesignError, match=re.escape(message)):
        load_sizes(path)


def test_unpaired_change_fails(tmp_path):
    sizes = dict(SIZES, T4=(0.40, 0.13))
    path = write_design(tmp_path, design_text(sizes))
    with pytest.raises(DesignError, match="T4 and T6 are drawn as a pair"):
        load_sizes(path)


# netlist follows the sizes

def test_changed_width_reaches_netlist(tmp_path, make_cells):
    base = write_design(tmp_path, design_text(), "base.toml")
    wider = write_design(tmp_path, design_text(resized("T4", w=0.40)), "wider.toml")
    assert make_cells.main(["--design", str(base), "--out", str(tmp_path / "base")]) == 0
    assert make_cells.main(["--design", str(wider), "--out", str(tmp_path / "wider")]) == 0

    before = netlist_devices(tmp_path / "base" / "sram8t_cell.spice")
    after = netlist_devices(tmp_path / "wider" / "sram8t_cell.spice")

    assert set(before) == set(after) == {f"XT{n}" for n in range(1, 9)}
    changed = {name for name in before if before[name] != after[name]}
    assert changed == {"XT4", "XT6"}
    for name in changed:
        assert "w=0.300u" in before[name]
        assert "w=0.400u" in after[name]
        assert [f for f in after[name] if not f.startswith("w=")] == \
               [f for f in before[name] if not f.startswith("w=")]
