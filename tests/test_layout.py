"""Wide-line space rows of the kit's layout rules on the drawn core.

The rows M1.e, M1.f, Mn.e, Mn.f (Metal2 to Metal5) and TM2.bR (layout rules, sections 5.16,
5.17 and 5.25) set a larger space beside a line wider than w over a parallel run of more than
cr. The kit's KLayout deck, as the sign-off runs it, reports none of them: it checks the metal
against its own wide part with a two-layer separation, which passes every pair of shapes that
also overlap between the two layers, and each wide line does. This check stands in: the space
between any two edges of the merged metal, over a run of more than cr, where one of the two
edges is an edge of a line wider than w. Its figures are read from the kit's deck.
"""
import json
import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "build" / "layout"
FAULTS = ROOT / "tests" / "faults"
BLOCKS = ["carray", "swrow", "drvrow"]

# row: (GDS layer, key of its space, width and run in the kit's rule values)
ROWS = {
    "M1.e": ((8, 0), "M1_e"), "M1.f": ((8, 0), "M1_f"),
    **{f"M{n}.{r}": ((layer, 0), f"Mn_{r}") for n, layer in ((2, 10), (3, 30), (4, 50), (5, 67))
       for r in "ef"},
    "TM2.bR": ((134, 0), "TM2_bR"),
}


def rule_values():
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    path = Path(pdk_root) / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
    values = json.loads(path.read_text())["drc_rules"]
    return {row: (layer, float(values[key]), float(values[key + "_w"]), float(values[key + "_cr"]))
            for row, (layer, key) in ROWS.items()}


def wide_line_violations(gds):
    """{row: [(x, y) of each violation's centre, in um]} for the rows above."""
    layout = db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    assert len(tops) == 1, f"{gds}: {len(tops)} top cells"
    top = tops[0]
    um = 1.0 / layout.dbu
    found = {}
    for row, (layer, space, width, run) in rule_values().items():
        index = layout.find_layer(*layer)
        if index is None:
            continue
        metal = db.Region(top.begin_shapes_rec(index)).merged()
        half = round(width / 2 * um)
        # a line exactly w wide vanishes when shrunk by w/2, as in the kit's deck
        wide_edges = (metal.sized(-half).sized(half) & metal).edges()
        pairs = metal.space_check(round(space * um), False, db.Metrics.Projection, None,
                                  round(run * um) + 1, None)
        places = []
        for pair in pairs.each():
            if any(not (db.Edges([edge]) & wide_edges).is_empty() for edge in (pair.first, pair.second)):
                centre = pair.bbox().center()
                places.append((round(centre.x * layout.dbu, 3), round(centre.y * layout.dbu, 3)))
        if places:
            found[row] = sorted(places)
    return found


@pytest.mark.parametrize("block", BLOCKS)
def test_drawn_block_keeps_the_wide_line_spaces(block):
    gds = LAYOUT / f"{block}.gds"
    assert gds.is_file(), f"{gds} is missing: make layout writes it"
    found = wide_line_violations(gds)
    assert not found, "; ".join(f"{row}: {len(places)} at {places[:3]}" for row, places in found.items())


def test_planted_pin_stack_beside_a_slice_stack_is_found(tmp_path):
    """The patch draws the pin stacks of swrow's 8-slice cells 0.21 um from the slice stacks."""
    for name in ("Makefile", "layout"):
        source = ROOT / name
        (shutil.copytree if source.is_dir() else shutil.copy)(source, tmp_path / name)
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULTS / "swrow_pin_stack_beside_slice_stack.patch")],
                   cwd=tmp_path, check=True)
    subprocess.run(["make", "-s", "build/layout/swrow.gds"], cwd=tmp_path, check=True,
                   stdout=subprocess.DEVNULL)
    found = wide_line_violations(tmp_path / "build/layout/swrow.gds")
    # six 8-slice cells, each with a slice stack 0.21 um off either end of its pin stack
    for row in ("M3.e", "M4.e", "M5.e"):
        assert len(found.get(row, [])) == 12, found
        assert (20.455, 40.73) in found[row]
