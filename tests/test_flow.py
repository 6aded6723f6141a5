import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))

import json_to_spice  # noqa: E402
import merge_parallel  # noqa: E402

CELLS = {
    "sg13g2_and2_1": ["X", "A", "B", "VDD", "VSS"],
    "sg13g2_dfrbpq_1": ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"],
}


def module(cells, ports):
    return {"modules": {"top": {"ports": ports, "cells": cells, "netnames": {}}}}


def and_cell(a, b, x):
    return {"type": "sg13g2_and2_1", "connections": {"A": [a], "B": [b], "X": [x]},
            "port_directions": {"A": "input", "B": "input", "X": "output"}}


PORTS = {
    "a": {"direction": "input", "bits": [2, 3]},
    "y": {"direction": "output", "bits": [4]},
}


def test_json_cell_pins_follow_the_kit_order():
    text = json_to_spice.convert(module({"g": and_cell(3, 2, 4)}, PORTS), "top", CELLS, "top.sv")
    lines = text.splitlines()
    # a [1:0] port is listed from its high bit down
    assert ".subckt top VDD VSS a_1 a_0 y" in lines
    assert "X1 y a_1 a_0 VDD VSS sg13g2_and2_1" in lines
    assert lines[-1] == ".ends top"


def test_json_unconnected_output_gets_its_own_net_and_input_fails():
    cell = and_cell(2, 3, 4)
    del cell["connections"]["X"]
    text = json_to_spice.convert(module({"g": cell}, PORTS), "top", CELLS, "top.sv")
    assert "X1 nc_X1_X a_0 a_1 VDD VSS sg13g2_and2_1" in text.splitlines()

    del cell["connections"]["A"]
    with pytest.raises(json_to_spice.NetlistError, match="input pin A"):
        json_to_spice.convert(module({"g": cell}, PORTS), "top", CELLS, "top.sv")


@pytest.mark.parametrize("cells, ports, message", [
    ({"g": and_cell(2, "1", 4)}, PORTS, "constant"),
    ({"g": {"type": "sg13g2_nand9_1", "connections": {}}}, PORTS, "not in the kit"),
    ({}, {"a": {"direction": "input", "bits": [2]}, "y": {"direction": "output", "bits": [2]}},
     "one net"),
])
def test_json_refuses_what_a_subcircuit_cannot_hold(cells, ports, message):
    with pytest.raises(json_to_spice.NetlistError, match=message):
        json_to_spice.convert(module(cells, ports), "top", CELLS, "top.sv")


def test_json_garbled_file_fails(tmp_path):
    path = tmp_path / "logic.json"
    path.write_text(json.dumps(module({}, PORTS))[:-20])
    with pytest.raises(SystemExit, match="json_to_spice"):
        json_to_spice.main([str(path), str(tmp_path / "out.spice"), "--cells", str(path)])


EXTRACTED = """* row, extracted
.subckt row a b VDD VSS
X0 VDD a b VDD sg13_lv_pmos ad=0.5p pd=3u as=0.5p ps=3u w=3u l=0.13u
X1 b a VDD VDD sg13_lv_pmos ad=0.5p pd=3u as=0.5p ps=3u w=3u l=0.13u
X2 b a VDD VDD sg13_lv_pmos ad=0.4p pd=3u as=0.5p ps=3u w=3u l=0.13u
X3 b a VSS rsil l=40u w=2u
X4 b a VSS rsil l=40u w=2u m=2
C0 a VSS 1.5f
C1 VSS a 0.5f
C2 VSS body0 9f
C3 b body0 0.3f
C4 VSS body1 9f
C5 b body1 0.3f
C6 VSS body2 9f
C7 a body2 0.3f
Rfloat0 body0 0 1e15
Rfloat1 body1 0 1e15
Rfloat2 body2 0 1e15
.ends
"""


def test_merge_joins_parallel_devices_and_capacitors():
    lines, shares = merge_parallel.merge(EXTRACTED.splitlines())
    devices = [line for line in lines if line.startswith("X")]
    capacitors = [line for line in lines if line.startswith("C")]

    # the three fingers merge whichever way round they were drawn, with their junction
    # areas and perimeters kept as sums (three fingers' mean on the one device), and m adds up
    assert len(devices) == 2
    assert any("sg13_lv_pmos" in line and line.endswith("m=3") and "ad=0.5p" in line
               and "as=0.466667p" in line for line in devices)
    assert any("rsil" in line and line.endswith("m=3") for line in devices)

    # capacitors between the same nets add up, and the rsil bodies go with their own
    assert capacitors == ["C0 VSS a 2f"]
    assert sorted(shares) == ["body0", "body1", "body2"]
    assert lines[1] == ".subckt row a b VDD VSS" and lines[-1] == ".ends"


def test_merge_refuses_unknown_lines_and_floating_devices():
    with pytest.raises(merge_parallel.MergeError, match="not understood"):
        merge_parallel.merge(EXTRACTED.replace("C1 VSS a 0.5f", "L1 VSS a 1n").splitlines())
    with pytest.raises(merge_parallel.MergeError, match="floating"):
        merge_parallel.merge(EXTRACTED.replace("X3 b a VSS", "X3 b body0 VSS").splitlines())


def test_merge_drops_the_rsil_bodies(tmp_path, capsys):
    merged = tmp_path / "merged.spice"
    assert merge_parallel.main([str(CASES / "rsil_bodies.spice"), str(merged)]) == 0
    assert "dropped 4 rsil bodies with 94.9% to 96.0%" in capsys.readouterr().out
    text = merged.read_text()
    assert "body_" not in text
    assert "X2 bp_0 xsw_u0_dp VSS rsil l=36.6u w=2u m=2" in text.splitlines()


@pytest.mark.parametrize("case, message", [
    ("rsil_bodies_strap.spice", r"floating net strap puts only 48\.3% .* no rsil body"),
    ("rsil_bodies_misplaced.spice",
     r"between bp_0 and xsw_u0_dn has 2 devices, .* body_n0, body_n1, body_p1"),
])
def test_merge_refuses_a_floating_net_that_is_no_body(tmp_path, case, message):
    merged = tmp_path / "merged.spice"
    run = subprocess.run([sys.executable, str(ROOT / "flow" / "merge_parallel.py"),
                          str(CASES / case), str(merged)], capture_output=True, text=True)
    assert run.returncode != 0
    assert re.search(message, run.stderr)
    assert not merged.exists()
