"""Net specs, Magic output parsing, and one real draw and extraction."""

import re
import shutil
from pathlib import Path

import pytest

from osric.layout import LayoutError, SpecError, build_net, plan_net, read_spec
from osric.layout import extract
from osric.layout.draw import node_name, pitches_nm, technology
from osric.layout.extract import (RESISTANCE_TOLERANCE, ExtractionMismatch, ShapeMismatch, build_tree,
                                  expected_resistance_mohm, extract_net, read_ext, read_res_ext, resistor_pairs,
                                  spread_capacitance)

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
    ("length_um = 100.0", "length_um = 20.05", r"length_um = 20.05 is not a multiple of 0.1 um"),
    ("length_um = 100.0", "length_um = 100.1", "not a multiple of 10 um"),
    ("width_um = 0.14", "width_um = 10.0", "width_um = 10 leaves no node pitch on a 100 um segment"),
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


def test_spec_rejects_wider_child_on_the_same_layer(tmp_path):
    text = SPEC.format(name="wire", length="100.0")
    child = text.split("\n\n", 1)[1].replace('"root"', '"trunk"').replace('"trunk"\nfrom', '"branch"\nfrom')
    child = child.replace("width_um = 0.14", "width_um = 0.2").replace('"east"', '"north"')
    path = write_spec(tmp_path, text + child)
    with pytest.raises(SpecError, match="segment 'branch': width_um = 0.2 is wider than segment 'trunk'"):
        read_spec(path)


def test_plan_rejects_crossing_segments(tmp_path):
    segments = [("a", "root", "met1", "east", 100.0), ("b", "a", "met2", "north", 50.0),
                ("c", "b", "met2", "west", 100.0), ("d", "c", "met2", "south", 100.0)]
    text = 'name = "wire"\nkit = "sky130hd"\n' + "".join(
        f'[[segment]]\nname = "{name}"\nfrom = "{parent}"\nlayer = "{layer}"\nwidth_um = 0.14\n'
        f'length_um = {length}\ndirection = "{direction}"\n' for name, parent, layer, direction, length in segments)
    with pytest.raises(SpecError, match="segments 'a' and 'd' cross over each other"):
        plan_net(read_spec(write_spec(tmp_path, text)))


def segments_spec(segments, kit="sky130hd"):
    return f'name = "wire"\nkit = "{kit}"\n' + "".join(
        f'[[segment]]\nname = "{name}"\nfrom = "{parent}"\nlayer = "{layer}"\nwidth_um = {width}\n'
        f'length_um = {length}\ndirection = "{direction}"\n'
        for name, parent, layer, width, direction, length in segments)


@pytest.mark.parametrize("directions, fails", [(("east", "west"), False), (("east", "north"), True),
                                               (("north", "south"), False), (("south", "east"), True)])
def test_segments_from_the_root_go_in_opposite_directions(tmp_path, directions, fails):
    text = segments_spec([("a", "root", "met1", 0.14, directions[0], 100.0),
                          ("b", "root", "met2", 0.14, directions[1], 100.0)])
    path = write_spec(tmp_path, text)
    if fails:
        with pytest.raises(SpecError, match="only in opposite directions"):
            read_spec(path)
    else:
        assert len(plan_net(read_spec(path)).sinks) == 2


@pytest.mark.parametrize("width, fails", [(9.0, True), (4.0, False)])
def test_parent_too_wide_for_the_via(tmp_path, width, fails):
    # the via sits 5 um into the child, so the parent's half width and the pad must end before it
    text = segments_spec([("a", "root", "met2", width, "east", 100.0), ("b", "a", "met1", 0.14, "north", 100.0)])
    path = write_spec(tmp_path, text)
    if fails:
        with pytest.raises(SpecError, match="segment 'b': the parent is too wide for a via 5 um into the segment"):
            plan_net(read_spec(path))
    else:
        assert plan_net(read_spec(path)).pieces[10].vias == ("via1",)


# node pitch

@pytest.mark.parametrize("length, width, lead, pitch", [
    (100_000, 140, 0, 10_000),          # ten pitches or more keep 10 um
    (99_900, 140, 0, 9_990),            # just under: ten pieces
    (20_000, 140, 0, 2_000),
    (80_000, 140, 0, 8_000),
    (20_000, 1_990, 0, 2_000),          # just under the pitch
    (20_000, 2_000, 0, 2_500),          # at the pitch: eight pieces, the most that fit on the grid
    (20_000, 140, 2_000, 2_500),        # half the parent's width at the pitch
    (9_900, 140, 0, 990),
    (300, 200, 0, 300),                 # one piece
    (300, 300, 0, None),
    (100_000, 10_000, 0, None),
])
def test_node_pitch(length, width, lead, pitch):
    assert (pitches_nm(length, width, lead) or [None])[0] == pitch


def test_short_wire_gets_ten_nodes_and_eight_taps(tmp_path):
    plan = plan_net(read_spec(write_spec(tmp_path, SPEC.format(name="wire", length="20.0"))))
    assert list(plan.nodes) == ["root"] + [f"trunk_{index * 2}" for index in range(1, 11)]
    assert plan.sinks == {"sink1": "trunk_20"}
    assert len(set(plan.taps.values())) == 8 and "trunk_20" not in plan.taps.values()


def test_node_names_off_a_whole_micron(tmp_path):
    text = segments_spec([("a", "root", "met1", 2.0, "east", 20.0), ("b", "a", "met1", 0.14, "east", 20.0)])
    plan = plan_net(read_spec(write_spec(tmp_path, text)))
    assert list(plan.nodes)[1:4] == ["a_2p5", "a_5", "a_7p5"]
    assert node_name("b", 800) == "b_0p8" and node_name("b", 1_000_000) == "b_1000"


@pytest.mark.parametrize("length, first", [(2.0, "b_1"), (0.5, None)])
def test_short_child_of_a_wide_parent(tmp_path, length, first):
    # the child's first piece starts half the parent's width (0.5 um) from the junction
    text = segments_spec([("a", "root", "met2", 1.0, "east", 100.0), ("b", "a", "met2", 0.14, "north", length)])
    path = write_spec(tmp_path, text)
    if first is None:
        with pytest.raises(SpecError, match="segment 'b': width_um = 0.14 leaves no node pitch on a 0.5 um segment"):
            read_spec(path)
    else:
        assert list(plan_net(read_spec(path)).nodes)[11] == first


# A child that changes layer off a 0.28 um met2 trunk (sky130A) or a 0.2 um Metal4 stem
# (ihp-sg13g2), with the trunk carrying on. The lower pad must keep the parent layer's
# spacing (0.14 and 0.21 um) from the parent's edge, or the child takes fewer pieces.
STUB_TREES = {
    "sky130hd": [("trunk", "root", "met2", 0.28, "east", 100.0), ("stub", "trunk", "met1", 0.14, "north", None),
                 ("tail", "trunk", "met2", 0.28, "east", 100.0)],
    "sg13g2": [("trunk", "root", "Metal4", 0.2, "east", 100.0), ("stub", "trunk", "Metal2", 0.2, "north", None),
               ("tail", "trunk", "Metal4", 0.2, "east", 100.0)],
}
STUB_CASES = [
    ("sky130hd", 8.8, "stub_0p88"),     # pad 0.14 um from the trunk, ten pieces
    ("sky130hd", 8.7, "stub_1p45"),     # 0.135 um at ten pieces, so six
    ("sg13g2", 10.0, "stub_1"),
    ("sg13g2", 9.9, "stub_1p1"),        # 0.205 um at ten pieces, so nine
]


def stub_tree(tmp_path, kit_name, length):
    segments = [item[:5] + (length if item[5] is None else item[5],) for item in STUB_TREES[kit_name]]
    return write_spec(tmp_path, segments_spec(segments, kit=kit_name))


@pytest.mark.parametrize("kit_name, length, first", STUB_CASES)
def test_short_child_that_changes_layer(tmp_path, kit_name, length, first):
    plan = plan_net(read_spec(stub_tree(tmp_path, kit_name, length)))
    assert [node for node in plan.nodes if node.startswith("stub_")][0] == first


@pytest.mark.parametrize("pitch, message", [
    (490, "the via pad of 0.49 um does not fit in the 0.49 um first piece"),
    (500, "the 0.32 um metal1 pad lies 0.02 um from the parent's edge"),
])
def test_via_pad_must_fit_in_the_first_piece(pitch, message):
    # met1 to met3 off a 0.14 um met1 parent: met3's 0.49 um pad centred half a pitch in
    from osric.layout.draw import _via_piece

    tech = technology("sky130hd")
    with pytest.raises(SpecError, match=message):
        _via_piece(tech, ["met1", "met2", "met3"], "metal1", "metal3", 140, 300, (0, 0), (0, 1), 70, pitch, pitch, True)


def test_child_with_fewer_pieces_for_its_via(tmp_path):
    # at 0.49 um the met3 pad overruns the first piece and at 0.7 um the met1 pad is too near
    text = segments_spec([("a", "root", "met1", 0.14, "east", 100.0), ("b", "a", "met3", 0.3, "north", 4.9)])
    plan = plan_net(read_spec(write_spec(tmp_path, text)))
    assert list(plan.nodes)[11:13] == ["b_0p98", "b_1p96"]


@pytest.mark.parametrize("width, fails", [(0.5, True), (0.14, False)])
def test_end_square_must_clear_the_via_pad(tmp_path, width, fails):
    # a branch as wide as b takes b's end square, into which the met2 pad of b's one piece reaches
    text = segments_spec([("a", "root", "met1", 0.14, "east", 100.0), ("b", "a", "met2", 0.5, "north", 1.0),
                          ("c", "b", "met2", width, "east", 20.0)])
    path = write_spec(tmp_path, text)
    if fails:
        with pytest.raises(SpecError, match="segment 'b': the via pad of its last piece reaches into its end square"):
            plan_net(read_spec(path))
    else:
        assert [piece.end for piece in plan_net(read_spec(path)).pieces][10] == "b_1"


def test_child_too_short_for_its_via(tmp_path):
    text = segments_spec([("a", "root", "met1", 0.14, "east", 100.0), ("b", "a", "met3", 0.3, "north", 0.5)])
    with pytest.raises(SpecError, match=r"segment 'b': the 0.32 um metal1 pad lies 0.02 um from the parent's edge, "
                                        r"under the 0.14 um spacing rule"):
        plan_net(read_spec(write_spec(tmp_path, text)))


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
    # a wire under 100 um is cut into ten pieces, here of 9 um
    assert len(tree.capacitance) == 11
    assert sum(value for *_, value in tree.resistors) == pytest.approx(10 * 8.03571e-3)
    assert tree.total_capacitance == pytest.approx(7.64472, rel=1e-6)
    assert tree.capacitance["root"] == pytest.approx(tree.capacitance["trunk_9"] / 2, rel=1e-2)
    assert tree.sinks == {"sink1": "trunk_90"}
    assert len(set(tree.taps.values())) == 8


@pytest.mark.parametrize("suffix, old, new", [
    (".res.ext", '"trunk_36" 8.03571', '"trunk_36" 8.0z571'),
    (".res.ext", 'rnode "trunk_45" 0 0 9000 0 0', 'rnode trunk_45 0 0 9000 0 0'),
    (".ext", 'equiv "root" "trunk_63"', 'fet "root" "trunk_63"'),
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
    with pytest.raises(ExtractionMismatch, match="layout_wire90: extraction check failed at net total capacitance: "
                                                 "Magic 7.7 fF, drawn 7.64472 fF"):
        build_tree(plan, network, read_ext(path), MICRONS_PER_UNIT)


@pytest.mark.parametrize("missing", ["scale 1000 1 500000", "style ngspice()"])
def test_ext_needs_scale_and_style(tmp_path, missing):
    path = tmp_path / "layout_wire90.ext"
    text = (CASES / "layout_wire90.ext").read_text()
    assert text.count(f"\n{missing}\n") == 1
    path.write_text(text.replace(f"\n{missing}\n", "\n"))
    with pytest.raises(LayoutError, match=re.escape(f"{path}: no scale or style line")):
        read_ext(path)


# capacitance scale

CSCALE_CASE = CASES / "layout_wire90_cscale.ext"


def test_total_capacitance_by_hand_with_cscale(tmp_path):
    # line 6 "scale 1000 4 500000" and line 9 'node "root" 80 1911.18 ...': 1911.18 units of 4 aF
    # are 7644.72 aF, or 7.64472 fF
    lines = CSCALE_CASE.read_text().splitlines()
    assert lines[5] == "scale 1000 4 500000"
    assert lines[8].startswith('node "root" 80 1911.18 ')
    plan = plan_net(read_spec(CASES / "layout_wire90.toml"))
    network = read_res_ext(CASES / "layout_wire90.res.ext")
    tree = build_tree(plan, network, read_ext(CSCALE_CASE), MICRONS_PER_UNIT)
    assert tree.agreement["capacitance"] < 1e-6
    assert tree.total_capacitance == pytest.approx(7.64472, rel=1e-6)

    # 1925 units of 4 aF are 7.7 fF
    path = tmp_path / "layout_wire90.ext"
    path.write_text(CSCALE_CASE.read_text().replace(" 1911.18 ", " 1925 "))
    with pytest.raises(ExtractionMismatch, match="net total capacitance: Magic 7.7 fF, drawn 7.64472 fF"):
        build_tree(plan, network, read_ext(path), MICRONS_PER_UNIT)


def test_extract_net_total_by_hand_with_cscale(monkeypatch, tmp_path):
    # Magic is replaced by a copy of its files, written in units of 4 aF (1911.18 x 4 aF = 7.64472 fF)
    def copy_files(kit_name, folder, script, text):
        shutil.copy(CSCALE_CASE, folder / "layout_wire90.ext")
        shutil.copy(CASES / "layout_wire90.res.ext", folder / "layout_wire90.res.ext")
        return {"microns": str(MICRONS_PER_UNIT)}

    monkeypatch.setattr(extract, "run_magic", copy_files)
    extraction = extract_net(plan_net(read_spec(CASES / "layout_wire90.toml")), tmp_path)
    assert extraction.total_ff == pytest.approx(7.64472, rel=1e-9)
    assert extraction.tree.total_capacitance == pytest.approx(7.64472, rel=1e-6)


# labels and rnodes against the plan

@pytest.mark.parametrize("old, new, label", [
    ('equiv "root" "trunk_63"\n', "", "trunk_63"),
    ('equiv "root" "trunk_63"\n', 'equiv "root" "trunk_63"\nequiv "root" "trunk_99"\n', "trunk_99"),
])
def test_labels_must_match_the_plan(tmp_path, old, new, label):
    plan, network, lumped = via_case(tmp_path, ".ext", old, new, name="layout_wire90")
    with pytest.raises(ShapeMismatch, match=f"labels on the extracted net differ from the plan at '{label}'"):
        build_tree(plan, network, lumped, MICRONS_PER_UNIT)


@pytest.mark.parametrize("place", ["9016 0", "8984 0", "9000 16", "9000 -16"])
def test_rnode_off_its_label_in_one_axis(tmp_path, place):
    # the label is at (9000, 0); half the 0.14 um width and one 5 nm unit reach 15 units, and
    # 16 units is 80 nm
    old = 'rnode "trunk_45" 0 0 9000 0 0'
    plan, network, lumped = via_case(tmp_path, ".res.ext", old, f'rnode "trunk_45" 0 0 {place} 0', name="layout_wire90")
    x, y = place.split()
    with pytest.raises(ShapeMismatch, match=rf"rnode trunk_45 sits at \({x}, {y}\), away from its label"):
        build_tree(plan, network, lumped, MICRONS_PER_UNIT)


# extraction checks on a tree with vias

def via_case(tmp_path, suffix=None, old=None, new=None, name="layout_via_tree"):
    """Plan and Magic's files of a case, with one line of one file changed."""
    for case in CASES.glob(f"{name}.*"):
        shutil.copy(case, tmp_path)
    if suffix:
        path = tmp_path / f"{name}{suffix}"
        text = path.read_text()
        assert text.count(old) == 1
        path.write_text(text.replace(old, new))
    plan = plan_net(read_spec(tmp_path / f"{name}.toml"))
    return plan, read_res_ext(tmp_path / f"{name}.res.ext"), read_ext(tmp_path / f"{name}.ext")


def magic_resistor(network, a, b):
    (value,) = [value for start, end, value in network.resistors if {start, end} == {a, b}]
    return value


@pytest.mark.parametrize("name", ["layout_via_tree", "layout_via_tree_ihp"])
def test_via_case_passes(tmp_path, name):
    plan, network, lumped = via_case(tmp_path, name=name)
    tree = build_tree(plan, network, lumped, MICRONS_PER_UNIT)
    assert tree.total_capacitance == pytest.approx(lumped.capacitance / 1000, rel=1e-4)

    # each branch's first resistor holds its vias, one cut each
    tech = technology(plan.spec.kit)
    # the 50 and 60 um branches have node pitches of 5 and 6 um
    contacts = {"layout_via_tree": {"up_5": 4.5 + 3.41, "down_6": 3.41},
                "layout_via_tree_ihp": {"up_5": 9.0 + 9.0, "down_6": 9.0}}[name]
    for first, ohms in contacts.items():
        piece = next(piece for piece in plan.pieces if piece.end == first)
        assert sum(tech.contact_mohm(contact) for contact in piece.vias) / 1000 == pytest.approx(ohms)
        assert magic_resistor(network, "stem_100", first) > ohms
        assert magic_resistor(network, "stem_100", first) == \
            pytest.approx(expected_resistance_mohm(tech, piece) / 1000, rel=0.02)


def resistor_line(a, b, name="layout_via_tree"):
    (line,) = [line for line in (CASES / f"{name}.res.ext").read_text().splitlines()
               if line.startswith("resist ") and {f'"{a}"', f'"{b}"'} == set(line.split()[1:3])]
    return line


def test_planted_resistance_error_fails(tmp_path):
    # drawn: 10.41 Ohm of met3 stub from the stem's edge and pad, met1 pad and wire and the via2
    # and via1 cuts
    line = resistor_line("stem_100", "up_5")
    value = float(line.split()[3])
    changed = " ".join(line.split()[:3] + [f"{value * 1.05:g}"])
    plan, network, lumped = via_case(tmp_path, ".res.ext", line, changed)
    with pytest.raises(ExtractionMismatch, match=rf"segment up resistor stem_100 - up_5: Magic {value * 1.05:.6g} Ohm, "
                                                 rf"drawn 10\.41\d* Ohm") as caught:
        build_tree(plan, network, lumped, MICRONS_PER_UNIT)
    assert len(caught.value.items) == 1


@pytest.mark.parametrize("factor, fails", [(1.0205, True), (1.0195, False), (0.9795, True), (0.9805, False)])
def test_resistance_limit(tmp_path, factor, fails):
    plan, network, lumped = via_case(tmp_path)
    piece = next(piece for piece in plan.pieces if piece.end == "stem_50")
    drawn = expected_resistance_mohm(technology("sky130hd"), piece) / 1000
    line = resistor_line(piece.start, piece.end)
    changed = " ".join(line.split()[:3] + [f"{drawn * factor:.6f}"])
    plan, network, lumped = via_case(tmp_path, ".res.ext", line, changed)
    if fails:
        with pytest.raises(ExtractionMismatch, match="segment stem resistor stem_40 - stem_50"):
            build_tree(plan, network, lumped, MICRONS_PER_UNIT)
    else:
        build_tree(plan, network, lumped, MICRONS_PER_UNIT)


def node_line(tmp_path, name="layout_via_tree"):
    line = next(line for line in (CASES / f"{name}.ext").read_text().splitlines() if line.startswith("node "))
    return line, line.split()


def test_planted_capacitance_error_fails(tmp_path):
    line, words = node_line(tmp_path)
    total = float(words[3])
    changed = line.replace(f" {words[3]} ", f" {total * 1.001:.6f} ")
    plan, network, lumped = via_case(tmp_path, ".ext", line, changed)
    with pytest.raises(ExtractionMismatch, match=r"net total capacitance: Magic 17.729\d* fF, drawn 17.711\d* fF"):
        build_tree(plan, network, lumped, MICRONS_PER_UNIT)


@pytest.mark.parametrize("share, fails", [(1.05e-4, True), (0.95e-4, False), (-1.05e-4, True), (-0.95e-4, False)])
def test_capacitance_limit(tmp_path, share, fails):
    line, words = node_line(tmp_path)
    spread = sum(spread_capacitance(plan_net(read_spec(CASES / "layout_via_tree.toml"))).values()) * 1000
    changed = line.replace(f" {words[3]} ", f" {spread * (1 + share):.6f} ")
    plan, network, lumped = via_case(tmp_path, ".ext", line, changed)
    if fails:
        with pytest.raises(ExtractionMismatch, match="net total capacitance"):
            build_tree(plan, network, lumped, MICRONS_PER_UNIT)
    else:
        build_tree(plan, network, lumped, MICRONS_PER_UNIT)


@pytest.mark.parametrize("share, fails", [(1.05e-4, True), (0.95e-4, False)])
def test_layer_geometry_limit(tmp_path, share, fails):
    # move a share of the net's capacitance from metal2's area to metal1's, keeping the total
    line, words = node_line(tmp_path)
    tech = technology("sky130hd")
    total_af = float(words[3])
    metal1, metal2 = tech.resist_class("metal1")[0], tech.resist_class("metal2")[0]
    numbers = words[7:]
    unit_area = MICRONS_PER_UNIT ** 2
    extra = share * total_af / (tech.rules("metal1").area_af_um2 * unit_area)
    numbers[2 * metal1] = str(round(float(numbers[2 * metal1]) + extra))
    fewer = share * total_af / (tech.rules("metal2").area_af_um2 * unit_area)
    numbers[2 * metal2] = str(round(float(numbers[2 * metal2]) - fewer))
    changed = " ".join(words[:7] + numbers)
    plan, network, lumped = via_case(tmp_path, ".ext", line, changed)
    if fails:
        with pytest.raises(ExtractionMismatch) as caught:
            build_tree(plan, network, lumped, MICRONS_PER_UNIT)
        assert [item[0] for item in caught.value.items] == ["layer metal1 area and perimeter",
                                                              "layer metal2 area and perimeter"]
    else:
        build_tree(plan, network, lumped, MICRONS_PER_UNIT)


# Each limit passes a figure exactly at it. The tolerances are set so that both sides of the
# comparison are exact in binary, because a decimal limit such as 2 % is not.

def one_mismatch_or_none(plan, network, lumped, fails, match):
    if fails:
        with pytest.raises(ExtractionMismatch, match=match) as caught:
            build_tree(plan, network, lumped, MICRONS_PER_UNIT)
        assert len(caught.value.items) == 1
    else:
        build_tree(plan, network, lumped, MICRONS_PER_UNIT)


@pytest.mark.parametrize("ohms, fails", [(0.15869140625, False), (0.15380859375, False), (0.1587, True),
                                         (0.1538, True)])
def test_resistance_exactly_at_the_limit(monkeypatch, tmp_path, ohms, fails):
    # the first piece of the 2 um met1 start is 2.5 um long, 1.25 squares of 125 mOhm, 0.15625 Ohm;
    # at a tolerance of 1/64 the limit is 0.15625 +- 0.00244140625 Ohm
    monkeypatch.setattr(extract, "RESISTANCE_TOLERANCE", 1 / 64)
    old = 'resist "a_2p5" "root" 0.15625'
    plan, network, lumped = via_case(tmp_path, ".res.ext", old, f'resist "a_2p5" "root" {ohms}', name="layout_turns")
    piece = next(piece for piece in plan.pieces if piece.end == "a_2p5")
    assert expected_resistance_mohm(technology("sky130hd"), piece) == 156.25
    one_mismatch_or_none(plan, network, lumped, fails, "segment a resistor root - a_2p5")


@pytest.mark.parametrize("shave, fails", [(0.0, False), (2 ** -20, True)])
def test_total_capacitance_exactly_at_the_limit(monkeypatch, tmp_path, shave, fails):
    # Magic's total set to 8000 aF, 8 fF, a power of two, so the tolerance (8 - spread) / 8 and its
    # product with 8 fF are exact and the spread lies exactly at the limit
    spread = sum(spread_capacitance(plan_net(read_spec(CASES / "layout_wire90.toml"))).values())
    monkeypatch.setattr(extract, "CAPACITANCE_TOLERANCE", (8 - spread) / 8 - shave)
    plan, network, lumped = via_case(tmp_path, ".ext", ' "root" 80 7644.72 ', ' "root" 80 8000 ', name="layout_wire90")
    assert lumped.capacitance * lumped.scale.attofarad == 8000
    one_mismatch_or_none(plan, network, lumped, fails, "net total capacitance: Magic 8 fF")


@pytest.mark.parametrize("tolerance, fails", [(1.0, False), (1 - 2 ** -10, True)])
def test_layer_capacitance_exactly_at_the_limit(monkeypatch, tmp_path, tolerance, fails):
    # with metal1's area and perimeter set to zero, Magic's metal1 figure is 0 aF, off by the whole
    # drawn capacitance of this one-layer net, so a tolerance of 1 puts it exactly at the limit
    monkeypatch.setattr(extract, "CAPACITANCE_TOLERANCE", tolerance)
    plan, network, lumped = via_case(tmp_path, ".ext", " 504392 36084 ", " 0 0 ", name="layout_wire90")
    one_mismatch_or_none(plan, network, lumped, fails, "layer metal1 area and perimeter: Magic 0 fF")


def test_resist_classes_must_match_the_tech_file(tmp_path):
    line = next(line for line in (CASES / "layout_via_tree.ext").read_text().splitlines()
                if line.startswith("resistclasses"))
    plan, network, lumped = via_case(tmp_path, ".ext", line, line.replace(" 125 125 47 ", " 125 126 47 "))
    with pytest.raises(LayoutError, match="resist class 19 of the .ext file is not the 125 milliohm class of metal2"):
        build_tree(plan, network, lumped, MICRONS_PER_UNIT)


def test_via_pads_follow_the_design_rules():
    plan = plan_net(read_spec(CASES / "layout_via_tree.toml"))
    piece = next(piece for piece in plan.pieces if piece.end == "up_5")
    pads = {magic_type: (box[2] - box[0], box[3] - box[1]) for magic_type, box in piece.boxes
            if (box[2] - box[0]) == (box[3] - box[1]) and box[2] - box[0] < 1000}
    # via1 0.26 and via2 0.28 um; metal1 surrounds via1 by 0.03, metal2 via2 by 0.045, and
    # metal3's minimum area of 0.24 um^2 sets its pad
    assert pads == {"metal1": (320, 320), "metal2": (370, 370), "metal3": (490, 490),
                    "via1": (260, 260), "via2": (280, 280)}
    assert piece.vias == ("via2", "via1")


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


@pytest.mark.parametrize("kit_name, length, first", STUB_CASES)
def test_short_child_that_changes_layer_draws(tmp_path, kit_name, length, first):
    # a pad under the spacing rule was a Magic DRC error (met2.2, M4.b) that stopped the bench
    tree = build_net(stub_tree(tmp_path, kit_name, length), tmp_path / "build")
    assert first in tree.capacitance
    assert tree.agreement["resistance"] < 0.02 and tree.agreement["capacitance"] < 1e-4


@pytest.mark.parametrize("case", ["layout_via_tree", "layout_via_tree_ihp"])
def test_draw_and_extract_via_tree(tmp_path, case):
    shutil.copy(CASES / f"{case}.toml", tmp_path)
    tree = build_net(tmp_path / f"{case}.toml", tmp_path / "build")
    assert set(tree.sinks) == {"sink1", "sink2"}
    assert len(tree.capacitance) == 31


def test_missing_magic_fails(monkeypatch, tmp_path):
    spec = tmp_path / "met1_100um.toml"
    spec.write_text('name = "met1_100um"\nkit = "sky130hd"\n[[segment]]\nname = "trunk"\nfrom = "root"\n'
                    'layer = "met1"\nwidth_um = 0.14\nlength_um = 100.0\ndirection = "east"\n')
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LayoutError, match="magic is not on PATH"):
        build_net(spec, build_root=tmp_path / "build")


@pytest.mark.parametrize("case", ["layout_turns", "layout_turns_ihp"])
def test_turns_and_widths_extract_as_drawn(tmp_path, case):
    # every turn on one layer and through vias after a 2 um wide start; counted from Magic's
    # rectangles, the estimate is exact across via stacks too
    shutil.copy(CASES / f"{case}.toml", tmp_path)
    build_net(tmp_path / f"{case}.toml", tmp_path / "build")
    plan = plan_net(read_spec(tmp_path / f"{case}.toml"))
    folder = tmp_path / "build" / "nets" / plan.spec.kit / case
    network = read_res_ext(folder / f"{case}.res.ext")
    pairs = resistor_pairs(plan, network, MICRONS_PER_UNIT)
    assert len(pairs) == len(plan.pieces)
    for piece, _, _, magic, drawn in pairs:
        assert magic == pytest.approx(drawn, rel=1e-4), (piece.start, piece.end)


def test_drc_rules_from_the_tech_files():
    sky130, sg13g2 = technology("sky130hd"), technology("sg13g2")
    assert sky130.spacing_nm("metal2") == pytest.approx(140)
    assert sky130.spacing_nm("metal3") == pytest.approx(300)
    assert sg13g2.spacing_nm("metal4") == pytest.approx(210)
    assert sky130.surround_nm("via1", "metal1") == pytest.approx(30)
    with pytest.raises(LayoutError, match="no DRC surround rule of via1 by metal3"):
        sky130.surround_nm("via1", "metal3")
    with pytest.raises(LayoutError, match="no DRC spacing rule of nokit to itself"):
        sky130.spacing_nm("nokit")


# three-way forks of narrower branches off a wider segment on one layer

FORK_CASES = {"layout_fork": ("metal1", 0.3, 0.14), "layout_fork_ihp": ("metal2", 0.4, 0.2)}


def fork_squares(wide, narrow, pitch=2.0):
    """Squares of the pieces at each fork of the fork cases, by hand.

    extresist keeps the end square of trunk and rise in their own 0.3 (0.4) um rectangle, so the
    branches across them start at the edge and the one straight on crosses half the square first.
    drop's west branch is as wide as drop and takes its end square, so drop stops at the square's
    edge, out and in run through it from the centre, and down starts at its edge.
    """
    lead = wide / 2
    edge = (pitch - lead) / narrow
    through = lead / wide + edge
    return {
        ("trunk_18", "trunk_20"): pitch / wide,
        ("trunk_20", "north_2"): edge, ("trunk_20", "south_2"): edge, ("trunk_20", "on_2"): through,
        ("west_20", "rise_2"): (pitch - lead) / wide, ("west_20", "drop_2"): (pitch - lead) / wide,
        ("rise_18", "rise_20"): pitch / wide,
        ("rise_20", "left_2"): edge, ("rise_20", "right_2"): edge, ("rise_20", "up_2"): through,
        ("drop_18", "drop_20"): (pitch - lead) / wide,
        ("drop_20", "out_2"): pitch / wide, ("drop_20", "in_2"): through, ("drop_20", "down_2"): edge,
    }


FORK_PIECES = [(case, start, end) for case in FORK_CASES for start, end in fork_squares(0.3, 0.14)]


def fork_pairs(plan, network):
    return {(piece.start, piece.end): (magic, drawn)
            for piece, _, _, magic, drawn in resistor_pairs(plan, network, MICRONS_PER_UNIT)}


@pytest.mark.parametrize("case", FORK_CASES)
def test_fork_case_passes(tmp_path, case):
    plan, network, lumped = via_case(tmp_path, name=case)
    tree = build_tree(plan, network, lumped, MICRONS_PER_UNIT)
    assert len(tree.sinks) == 9
    assert tree.agreement["resistance"] < RESISTANCE_TOLERANCE


@pytest.mark.parametrize("case, start, end", FORK_PIECES)
def test_fork_pieces_by_hand(tmp_path, case, start, end):
    # the estimate against squares counted by hand, and Magic against the estimate as on the turns
    magic_type, wide, narrow = FORK_CASES[case]
    plan, network, _ = via_case(tmp_path, name=case)
    magic, drawn = fork_pairs(plan, network)[start, end]
    sheet_ohm = technology(plan.spec.kit).rules(magic_type).sheet_mohm / 1000
    assert drawn == pytest.approx(sheet_ohm * fork_squares(wide, narrow)[start, end], rel=1e-9)
    assert magic == pytest.approx(drawn, rel=1e-4)


@pytest.mark.parametrize("case", FORK_CASES)
@pytest.mark.parametrize("factor, fails", [(1.0205, True), (1.0195, False), (0.9795, True), (0.9805, False)])
def test_fork_resistance_limit(tmp_path, case, factor, fails):
    plan, network, lumped = via_case(tmp_path, name=case)
    piece = next(piece for piece in plan.pieces if piece.end == "south_2")
    drawn = expected_resistance_mohm(technology(plan.spec.kit), piece) / 1000
    line = resistor_line(piece.start, piece.end, name=case)
    changed = " ".join(line.split()[:3] + [f"{drawn * factor:.6f}"])
    plan, network, lumped = via_case(tmp_path, ".res.ext", line, changed, name=case)
    if fails:
        with pytest.raises(ExtractionMismatch, match="segment south resistor trunk_20 - south_2") as caught:
            build_tree(plan, network, lumped, MICRONS_PER_UNIT)
        assert len(caught.value.items) == 1
    else:
        build_tree(plan, network, lumped, MICRONS_PER_UNIT)


@pytest.mark.parametrize("case", FORK_CASES)
def test_draw_and_extract_fork(tmp_path, case):
    magic_type, wide, narrow = FORK_CASES[case]
    shutil.copy(CASES / f"{case}.toml", tmp_path)
    tree = build_net(tmp_path / f"{case}.toml", tmp_path / "build")
    assert len(tree.sinks) == 9
    plan = plan_net(read_spec(tmp_path / f"{case}.toml"))
    network = read_res_ext(tmp_path / "build" / "nets" / plan.spec.kit / case / f"{case}.res.ext")
    pairs = fork_pairs(plan, network)
    sheet_ohm = technology(plan.spec.kit).rules(magic_type).sheet_mohm / 1000
    for key, squares in fork_squares(wide, narrow).items():
        assert pairs[key][0] == pytest.approx(sheet_ohm * squares, rel=1e-4), key
