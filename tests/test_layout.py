"""Net specs, Magic output parsing, and one real draw and extraction."""

import re
import shutil
from pathlib import Path

import pytest

from osric.layout import LayoutError, SpecError, build_net, plan_net, read_spec
from osric.layout.draw import technology
from osric.layout.extract import build_tree, read_ext, read_res_ext

CASES = Path(__file__).parent / "cases"
MICRONS_PER_UNIT = 0.005

SPEC = """\
name = "{name}"
kit = "sky130hd"

[[segment]]
name = "trunk"
from = "root"
layer = "met1"
width_um = 0.14
length_um = {length}
direction = "east"
"""


def write_spec(folder, text, name="wire"):
    path = folder / f"{name}.toml"
    path.write_text(text)
    return path


# spec errors

@pytest.mark.parametrize("old, new, message", [
    ('kit = "sky130hd"', 'kit = "nokit"', "unknown kit 'nokit'"),
    ('layer = "met1"', 'layer = "met9"', "unknown layer 'met9'"),
    ("length_um = 100.0\n", "", "missing length_um"),
    ("length_um = 100.0", "length_um = -100.0", "length_um must be positive"),
    ("width_um = 0.14\n", "", "missing width_um"),
    ("width_um = 0.14", "width_um = -0.14", "width_um must be positive"),
    ("width_um = 0.14", "width_um = 0.12", "below the met1 minimum of 0.14 um"),
    ('from = "root"', 'from = "branch"', "neither 'root' nor an earlier segment"),
    ("length_um = 100.0", "length_um = 105.0", "not a multiple of 10 um"),
    ('kit = "sky130hd"', 'kit = "sky130hd', "not valid TOML"),
])
def test_spec_rejects(tmp_path, old, new, message):
    text = SPEC.format(name="wire", length="100.0")
    assert old in text
    path = write_spec(tmp_path, text.replace(old, new))
    with pytest.raises(SpecError, match=message) as caught:
        read_spec(path)
    assert str(path) in str(caught.value)


def test_spec_rejects_duplicate_segment(tmp_path):
    text = SPEC.format(name="wire", length="100.0")
    path = write_spec(tmp_path, text + text.split("\n\n", 1)[1].replace('"root"', '"trunk"'))
    with pytest.raises(SpecError, match="duplicate segment name"):
        read_spec(path)


def test_spec_rejects_missing_file(tmp_path):
    with pytest.raises(SpecError, match="no such net spec"):
        read_spec(tmp_path / "absent.toml")


def test_layers_and_widths_come_from_the_tech_files():
    sky130 = technology("sky130hd")
    assert sky130.magic_type("met1") == "metal1"
    assert sky130.min_width_nm("metal1") == pytest.approx(140)
    sg13g2 = technology("sg13g2")
    assert sg13g2.magic_type("Metal2") == "metal2"
    assert sg13g2.min_width_nm("metal2") == pytest.approx(200)


def test_taps_spread_over_the_wire():
    plan = plan_net(read_spec(Path(__file__).parents[1] / "nets" / "sky130hd" / "met1_1mm.toml"))
    assert len(plan.nodes) == 101
    assert plan.sinks == {"sink1": "trunk_1000"}
    assert [plan.nodes[node].offset_nm // 1000 for node in plan.taps.values()] == \
        [110, 220, 330, 440, 560, 670, 780, 890]


# Magic output parsing

def test_parse_case():
    plan = plan_net(read_spec(CASES / "layout_wire90.toml"))
    network = read_res_ext(CASES / "layout_wire90.res.ext")
    lumped = read_ext(CASES / "layout_wire90.ext")
    tree = build_tree(plan, network, lumped, MICRONS_PER_UNIT)
    assert len(tree.capacitance) == 10
    assert sum(value for *_, value in tree.resistors) == pytest.approx(9 * 8.92857e-3)
    assert tree.total_capacitance == pytest.approx(7.64472, rel=1e-6)
    assert tree.capacitance["root"] == pytest.approx(tree.capacitance["trunk_10"] / 2, rel=1e-2)
    assert tree.sinks == {"sink1": "trunk_90"}
    assert len(set(tree.taps.values())) == 8


@pytest.mark.parametrize("suffix, old, new", [
    (".res.ext", '"trunk_40" 8.92857', '"trunk_40" 8.9z857'),
    (".res.ext", 'rnode "trunk_50" 0 0 10000 -14 0', 'rnode trunk_50 0 0 10000 -14 0'),
    (".ext", 'equiv "root" "trunk_30"', 'fet "root" "trunk_30"'),
])
def test_parse_rejects_garbled_line(tmp_path, suffix, old, new):
    for case in CASES.glob("layout_wire90.*"):
        shutil.copy(case, tmp_path)
    path = tmp_path / f"layout_wire90{suffix}"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    line = next(number for number, item in enumerate(path.read_text().splitlines(), 1) if new in item)
    reader = read_res_ext if suffix == ".res.ext" else read_ext
    with pytest.raises(LayoutError, match=re.escape(f"{path}:{line}: unparsed line")):
        reader(path)


def test_capacitance_must_match_magic(tmp_path):
    shutil.copy(CASES / "layout_wire90.ext", tmp_path)
    path = tmp_path / "layout_wire90.ext"
    path.write_text(path.read_text().replace("7644.72", "7700.00"))
    plan = plan_net(read_spec(CASES / "layout_wire90.toml"))
    network = read_res_ext(CASES / "layout_wire90.res.ext")
    with pytest.raises(LayoutError, match="layout_wire90: capacitance shares add up to 7.64472 fF, "
                                          "but Magic printed 7.7 fF"):
        build_tree(plan, network, read_ext(path), MICRONS_PER_UNIT)


# Magic

def test_draw_and_extract_short_wire(tmp_path):
    spec = write_spec(tmp_path, SPEC.format(name="met1_100um", length="100.0"), "met1_100um")
    tree = build_net(spec, tmp_path / "build")
    folder = tmp_path / "build" / "nets" / "sky130hd" / "met1_100um"
    assert (folder / "met1_100um.rctree.json").exists()
    assert set(tree.timing) == {"draw_s", "extract_s"}

    rules = technology("sky130hd").rules("metal1")
    squares = 100.0 / 0.14
    resistance = sum(value for *_, value in tree.resistors)
    assert resistance == pytest.approx(rules.sheet_mohm / 1e6 * squares, rel=0.02)

    lumped = read_ext(folder / "met1_100um.ext")
    assert tree.total_capacitance == pytest.approx(lumped.capacitance * lumped.scale.attofarad / 1000,
                                                   rel=1e-4)
    assert len(tree.capacitance) == 11


def test_missing_magic_fails(monkeypatch, tmp_path):
    spec = tmp_path / "met1_100um.toml"
    spec.write_text('name = "met1_100um"\nkit = "sky130hd"\n[[segment]]\nname = "trunk"\nfrom = "root"\n'
                    'layer = "met1"\nwidth_um = 0.14\nlength_um = 100.0\ndirection = "east"\n')
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LayoutError, match="magic is not on PATH"):
        build_net(spec, build_root=tmp_path / "build")
