import json
import pathlib
import subprocess
import sys

import pytest

import klayout.db as db  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import rules  # noqa: E402

CASES = json.loads((ROOT / "tests/cases/layout_rules.json").read_text())


def write_case(path, shapes):
    numbers = rules.layer_numbers()
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for name, x1, y1, x2, y2 in shapes:
        box = db.DBox(x1, y1, x2, y2).to_itype(layout.dbu)
        cell.shapes(layout.layer(*numbers[name])).insert(box)
    layout.write(str(path))
    return path


def run(path):
    return subprocess.run([sys.executable, str(ROOT / "layout/rules.py"), str(path)], capture_output=True, text=True)


def figures(text):
    return {name: int(value) for name, value in (line.split(" = ") for line in text.splitlines() if " = " in line)}


@pytest.mark.parametrize("case", CASES["cases"], ids=[case["name"] for case in CASES["cases"]])
def test_case(case, tmp_path):
    shapes = case["shapes"] + (CASES["tie"] if case["with_tie"] else [])
    result = run(write_case(tmp_path / "case.gds", shapes))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"lu_b_violations": case["lu_b"], "wide_space_violations": case["wide"]}


def test_every_class_is_caught():
    caught = {case["name"] for case in CASES["cases"] if case["wide"]}
    for layer in ("metal1", "metal2", "metal3", "metal4", "metal5", "top_metal2"):
        assert any(name.startswith(layer + "_") for name in caught), layer
    assert any("ten_um" in name for name in caught)
    assert any(case["lu_b"] for case in CASES["cases"])


def test_missing_gds_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "_violations" not in result.stdout


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    result = run(path)
    assert result.returncode != 0
    assert "_violations" not in result.stdout


def test_missing_layer_map_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(rules.RuleError):
        rules.layer_numbers()


def labelled(path, names):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("block")
    metal = layout.layer(*rules.layer_numbers()["Metal1"])
    text = layout.layer(rules.layer_numbers()["Metal1"][0], 25)
    for index, name in enumerate(names):
        cell.shapes(metal).insert(db.Box(index * 1000, 0, index * 1000 + 500, 500))
        cell.shapes(text).insert(db.Text(name, index * 1000 + 250, 250))
    layout.write(str(path))
    return path


def test_netlist_ports_labelled(tmp_path):
    netlist = tmp_path / "block.spice"
    netlist.write_text("* block\n.subckt block A B\n+ VDD VSS\nX1 A B VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    gds = labelled(tmp_path / "block.gds", ["A", "B", "VDD", "VSS"])
    result = subprocess.run([sys.executable, str(ROOT / "layout/rules.py"), str(gds), "--netlist", str(netlist)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"lu_b_violations": 0, "wide_space_violations": 0}


@pytest.mark.parametrize("netlist_text", [None, "* other\n.subckt other A B VDD VSS\n.ends\n",
                                          "* block\n.subckt block A B VDD VSS OUT\n.ends\n"],
                         ids=["missing", "other_cell", "unlabelled_port"])
def test_netlist_mismatch_fails(tmp_path, netlist_text):
    netlist = tmp_path / "block.spice"
    if netlist_text is not None:
        netlist.write_text(netlist_text)
    gds = labelled(tmp_path / "block.gds", ["A", "B", "VDD", "VSS"])
    result = subprocess.run([sys.executable, str(ROOT / "layout/rules.py"), str(gds), "--netlist", str(netlist)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "_violations" not in result.stdout
