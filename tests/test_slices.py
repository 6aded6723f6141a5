import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from dubscpa import slices  # noqa: E402

CELL = (CASES / "slices_cell.spice").read_text()
CORE = (CASES / "slices_core.spice").read_text().splitlines()
ROW = (CASES / "slices_row_merged.spice").read_text().splitlines()
ROW_SCHEMATIC = (CASES / "slices_row_schematic.spice").read_text().splitlines()


def elements(lines):
    return [slices.Element(line) for line in lines
            if line.strip() and not line.startswith(("*", "."))]


def by_device(lines):
    devices = {}
    for element in elements(lines):
        devices.setdefault(element.name.rsplit("_", 1)[0], []).append(element)
    return devices


# cells drawn with m={S}

@pytest.mark.parametrize("count", [1, 2, 8])
def test_cell_gives_exactly_S_instances_on_the_same_nodes(count):
    lines = slices.expand_cell(CELL, "unit", count)
    assert lines[0] == f".subckt unit_s{count} in out VDD VSS S={count}"
    assert lines[-1] == ".ends"

    original = {e.name: e for e in elements(slices.subckt_blocks(CELL.splitlines())["unit"][1])}
    devices = by_device(lines)
    for name in ("Xp1", "Xn1", "Xp2", "Xn2", "Xr"):
        copies = devices[name]
        assert [e.name for e in copies] == [f"{name}_{index}" for index in range(count)]
        for copy in copies:
            assert copy.positional == original[name].positional
            assert {k: v for k, v in copy.params.items() if k != "m"} == \
                {k: v for k, v in original[name].params.items() if k != "m"}

    # one slice's multiplier on each copy, and the lines without m={S} kept once
    assert all("m" not in e.params for e in devices["Xp1"] + devices["Xn2"] + devices["Xr"])
    assert all(e.params["m"] == "2" for e in devices["Xp2"])
    assert [e.text() for e in elements(lines) if e.name in ("Xca", "Xshared")] == \
        ["Xca a VSS cparasitic C={S*0.5f}", "Xshared mid VSS cparasitic C=1f"]


def test_instances_point_at_the_variant_of_their_slice_count():
    lines, used = slices.rename_instances(CORE, slices.sliced_cells(CELL))
    assert used == {("unit", 8), ("unit", 2), ("unit", 1)}
    assert "xa in_0 out_0 VDD VSS unit_s8 S=8" in lines
    assert "xb in_1 out_1 VDD VSS unit_s2 S=2" in lines
    assert "xc in_2 out_2 VDD VSS unit_s1 S=1" in lines
    # no S takes the cell's own default
    assert "xd in_3 out_3 VDD VSS unit_s1" in lines
    assert "xother in_3 VSS cparasitic C=2f" in lines


def test_driver_row_points_each_slice_count_at_its_variant():
    text = (ROOT / "spice" / "drvrow.spice").read_text().splitlines()
    lines, used = slices.rename_instances(text, {"psel": 1, "drv": 1})
    assert used == {("psel", 8), ("psel", 4), ("psel", 2), ("psel", 1),
                    ("drv", 8), ("drv", 4), ("drv", 2), ("drv", 1)}
    assert "xsel_u0 lo0 lo180 en_0 i_sgn sel_0 VDD VSS psel_s8 S=8" in lines
    assert "xsel_bq1_load lo270 lo90 en_11 q_sgn sx_11 VDD VSS psel_s1 S=1" in lines
    assert "xdrv_bi1_load sx_8 dx_8 VDD VSS a_8 drv_s1 S=1 WP1=0.58u WN1=1.2u" in lines
    instances = [line for line in lines if line.startswith("x")]
    assert len(instances) == 28
    assert not any(line.split()[-2] in ("psel", "drv") for line in instances)


# the merged switch row

def test_row_device_splits_into_one_instance_a_slice():
    devices = by_device(slices.split_row(ROW, ROW_SCHEMATIC))
    slices_a = {"X0": None, "X1": "10", "X2": None, "X3": "5", "X4": None}
    for name, multiplier in slices_a.items():
        assert len(devices[name]) == 4
        assert {e.params.get("m") for e in devices[name]} == {multiplier}
    for name in ("X5", "X6", "X7", "X8"):
        assert len(devices[name]) == 1
    assert devices["X5"][0].params["m"] == "12"
    assert devices["X1"][0].positional == ["VDD", "in_0", "xsw_a_dp", "VDD", "sg13_lv_pmos"]

    # the slices' m adds up to the merged device's
    lines = slices.split_row(ROW, ROW_SCHEMATIC)
    assert sum(int(e.params.get("m", 1)) for e in elements(lines) if e.name.startswith("X1_")) == 40
    assert "C0 xsw_a_dp VDD 0.73f" in lines and "C1 bp_0 bp_1 0.2f" in lines


def test_row_device_on_shared_nets_splits_over_the_instances_that_hold_them():
    schematic = [".subckt pair sel a x y dx VDD VSS",
                 "xmain sel y VDD VSS a drv S=1",
                 "xload sel dx VDD VSS a drv S=1",
                 "xother x a VDD VSS inv S=2",
                 ".ends"]
    merged = [".subckt pair sel a x y dx VDD VSS",
              "X0 VSS sel a VSS sg13_lv_nmos w=0.5u l=0.13u m=4",
              "X1 y xmain_b VSS VSS sg13_lv_nmos w=3.4u l=0.13u m=2",
              ".ends"]
    devices = by_device(slices.split_row(merged, schematic))
    # the first stage that xmain and xload share is a slice of each; xother also uses a, not sel
    assert len(devices["X0"]) == 2 and {e.params["m"] for e in devices["X0"]} == {"2"}
    assert len(devices["X1"]) == 1
    with pytest.raises(slices.SliceError, match="joins no cell"):
        slices.split_row([merged[0], "X0 VSS VDD VSS VSS sg13_lv_nmos w=1u l=0.13u", ".ends"],
                         schematic)


def test_row_device_on_unnamed_nets_stays_whole_in_a_single_slice_instance():
    schematic = [".subckt pair lo y VDD VSS",
                 "xone lo y VDD VSS sel S=1",
                 "xtwo lo y VDD VSS sel S=1",
                 "xbig lo y VDD VSS sel S=2",
                 ".ends"]
    merged = [".subckt pair lo y VDD VSS",
              "X0 net_226_6_37_5 lo VDD VDD sg13_lv_pmos w=0.3u l=0.13u m=2",
              "X1 y xbig_mb VSS VSS sg13_lv_nmos w=1u l=0.13u m=4",
              ".ends"]
    # xone and xtwo cannot be told apart, so their inner nets keep Magic's names
    devices = by_device(slices.split_row(merged, schematic))
    assert len(devices["X0"]) == 1 and devices["X0"][0].params["m"] == "2"
    assert len(devices["X1"]) == 2
    wide = [line.replace("xtwo lo y VDD VSS sel S=1", "xtwo lo y VDD VSS sel S=2") for line in schematic]
    with pytest.raises(slices.SliceError, match="no name from the schematic"):
        slices.split_row(merged, wide)


# what must fail

@pytest.mark.parametrize("old, new, message", [
    ("xsw_a_dn VSS sg13_lv_nmos ad=0.5871p pd=3.47u as=0.5871p ps=3.47u w=3.09u l=0.13u "
     "pre_layout=0 m=20", "xsw_a_dn VSS sg13_lv_nmos ad=0.5871p pd=3.47u as=0.5871p ps=3.47u "
     "w=3.09u l=0.13u pre_layout=0 m=18", "m=18, which does not divide into its 4 slices"),
    ("X4 bp_0 xsw_a_dn", "X4 bp_0 xsw_c_dn", "net xsw_c_dn belongs to no cell"),
    ("X4 bp_0 xsw_a_dn", "X4 xsw_b_dn xsw_a_dn", "joins xsw_a and xsw_b"),
    ("X7 bp_1 xsw_b_dp VSS rsil l=16.94u w=1u", "X7 bp_1 xsw_b_dp VSS rsil l=16.94u w=1u b",
     "b follows the parameters"),
    ("X8 bp_1 xsw_b_dn VSS rsil l=20.86u w=1u", "X8 bp_1 xsw_b_dn VSS rsil l={20.86u w=1u",
     "unbalanced"),
    ("C1 bp_0 bp_1 0.2f", "L1 bp_0 bp_1 1n", "line not understood"),
    ("C1 bp_0 bp_1 0.2f", "C1 bp_0 0.2f", "capacitor line not understood"),
])
def test_row_split_refuses(old, new, message):
    text = "\n".join(ROW)
    assert old in text
    with pytest.raises(slices.SliceError, match=message):
        slices.split_row(text.replace(old, new).splitlines(), ROW_SCHEMATIC)


def test_row_split_refuses_a_schematic_without_slice_counts():
    schematic = [line.replace(" S=1", "") for line in ROW_SCHEMATIC]
    with pytest.raises(slices.SliceError, match="xsw_b gives no S"):
        slices.split_row(ROW, schematic)
    assert len(slices.split_row(ROW, schematic, {"crsw": 1})) == len(slices.split_row(ROW, ROW_SCHEMATIC))


@pytest.mark.parametrize("old, new, message", [
    ("m={2*S}", "m={1.5*S}", "no whole multiple"),
    ("ng=2 m={S}\nXn1", "ng=2 m={S} m={S}\nXn1", "m given twice"),
    ("Xca a VSS", "Xca a VSS {", "unbalanced"),
    ("Xn1 a in VSS VSS sg13_lv_nmos w=1u", "Xn1 a w=1u in VSS VSS sg13_lv_nmos", "follows"),
    ("Xshared mid", ".include other.spice\nXshared mid", "cannot expand a cell with .include"),
    (".ends", "", "has no .ends"),
    ("** a two", "+ a two", "continuation with no line"),
])
def test_cell_expansion_refuses(old, new, message):
    assert old in CELL
    with pytest.raises(slices.SliceError, match=message):
        slices.expand_cell(CELL.replace(old, new, 1), "unit", 2)


def test_unknown_cells_and_counts_fail():
    with pytest.raises(slices.SliceError, match="no subcircuit drv to expand"):
        slices.expand_cell(CELL, "drv", 2)
    with pytest.raises(slices.SliceError, match="S of xa must be a number"):
        slices.rename_instances([CORE[1].replace("S=8", "S={n}")], {"unit": 1})
    with pytest.raises(slices.SliceError, match="no device whose m scales"):
        slices.expand_cell(CELL.replace("{S}", "1").replace("{2*S}", "2").replace("{ S }", "1"),
                           "unit", 2)


# a whole configuration

def test_configuration_points_at_sliced_netlists(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "cells" / "unit.spice").write_text(CELL)
    (tmp_path / "cells" / "crsw.spice").write_text(
        ".subckt crsw in out VDD VSS S=1\nXmp out in VDD VDD sg13_lv_pmos w=1u l=0.13u m={S}\n.ends\n")
    (tmp_path / "cells" / "pair.spice").write_text(
        ".subckt pair a b VDD VSS\nx1 a m VDD VSS unit S=2\nx2 m b VDD VSS unit S=2\n.ends\n")
    (tmp_path / "core.spice").write_text("\n".join(CORE) + "\n.include row.spice\n")
    (tmp_path / "row.spice").write_text("\n".join(ROW_SCHEMATIC) + "\n")
    (tmp_path / "row_merged.spice").write_text("\n".join(ROW) + "\n")
    (tmp_path / "benches" / "tran.spice").write_text(
        "tran bench\n.include ../core.spice\nxcore a b c d e f g h vdd 0 core\n"
        ".control\nxignored a b unit S=3\n.endc\n.end\n")
    (tmp_path / "top.toml").write_text("""include = "limits.toml"
[spice]
options = "klu"
[library]
cells = ["unit", "crsw", "pair"]
schematic = "cells/{cell}.spice"
[[cell]]
name = "row"
schematic = "row.spice"
extracted = "row_merged.spice"
[[bench]]
name = "tran"
deck = "benches/tran.spice"
post = "python3 post.py"
minutes = 5
[[bench]]
name = "script"
command = "python3 script.py"
[[fault]]
name = "planted"
patch = "fault.patch"
""")
    path = slices.build(tmp_path / "top.toml", tmp_path / "out", tmp_path)
    with open(path, "rb") as handle:
        config = tomllib.load(handle)

    assert config["name"] == "top-slices"
    assert config["include"] == "limits.toml" and config["spice"] == {"options": "klu"}
    assert config["library"] == {"cells": ["unit", "crsw", "pair"], "schematic": "cells/{cell}.spice"}
    assert "fault" not in config
    assert config["bench"] == [{"name": "tran", "deck": "out/benches/tran.spice",
                                "post": "python3 post.py", "minutes": 5}]
    cells = {entry["name"]: entry for entry in config["cell"]}
    assert cells["row"]["extracted"] == "out/cells/row.spice"
    assert sorted(cells) == ["pair", "row", "unit_s1", "unit_s2", "unit_s8"]
    # a cell built of sliced cells points at their variants
    assert cells["pair"]["schematic"] == "out/cells/pair.spice"
    assert "x1 a m VDD VSS unit_s2 S=2" in (tmp_path / "out" / "cells" / "pair.spice").read_text()

    deck = (tmp_path / "out" / "benches" / "tran.spice").read_text().splitlines()
    assert deck[0] == "tran bench"
    assert "xa in_0 out_0 VDD VSS unit_s8 S=8" in deck
    assert "xignored a b unit S=3" in deck
    assert not any(line.startswith(".subckt row") for line in deck)
    row = (tmp_path / "out" / "cells" / "row.spice").read_text()
    assert row.count("X1_") == 4
    assert (tmp_path / "out" / "cells" / "unit_s8.spice").read_text().count("Xp1_") == 8


def test_configuration_fails_without_a_sliced_cell(tmp_path):
    (tmp_path / "cell.spice").write_text(".subckt plain a b\nR1 a b 1k\n.ends\n")
    (tmp_path / "top.toml").write_text('[library]\ncells = ["plain"]\nschematic = "cell.spice"\n')
    with pytest.raises(slices.SliceError, match="no library cell"):
        slices.build(tmp_path / "top.toml", tmp_path / "out", tmp_path)
