"""SPEF and netlist writing, and OpenSTA's read-back of the wire capacitance."""

import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

from osric import spef, sta
from osric.kits import KitError
from osric.rctree import RCTree
from osric.spef import SpefError
from osric.sta import Readback, ReadbackRun, StaError, Worst

CASES = Path(__file__).parent / "cases"
REPOSITORY = Path(__file__).parents[1]

# the node capacitances of branch_tree, added up by hand
HAND_TOTAL_FF = 40.0        # 1.25 + 6.5 + 0 + 11.75 + 3.0 + 17.5 fF


def branch_tree(name="branch"):
    return RCTree(
        name=name,
        root="in",
        capacitance={"in": 1.25, "n1": 6.5, "n2": 0.0, "n3": 11.75, "s1": 3.0, "s2": 17.5},
        resistors=[("in", "n1", 0.4), ("n1", "n2", 1.1), ("n2", "s1", 0.3),
                   ("n1", "n3", 2.7), ("n3", "s2", 0.9)],
        taps={"tap1": "n1"},
        sinks={"sink1": "s1", "sink2": "s2"},
    )


# text

def test_spef_text_has_units_sections_and_names():
    text = spef.spef_text(branch_tree(), "sky130hd")
    lines = text.splitlines()
    for line in ('*SPEF "IEEE 1481-1998"', '*DESIGN "branch"', "*DIVIDER /", "*DELIMITER :",
                 "*BUS_DELIMITER [ ]", "*T_UNIT 1 PS", "*C_UNIT 1 FF", "*R_UNIT 1 KOHM", "*L_UNIT 1 HENRY"):
        assert line in lines
    assert lines.index("*C_UNIT 1 FF") < lines.index("*D_NET branch 40.0")

    start = lines.index("*D_NET branch 40.0")
    assert lines[start + 1:start + 5] == [
        "*CONN",
        "*I driver:X O *D sky130_fd_sc_hd__buf_8",
        "*I receiver_sink1:A I *D sky130_fd_sc_hd__inv_2",
        "*I receiver_sink2:A I *D sky130_fd_sc_hd__inv_2",
    ]
    cap = lines.index("*CAP")
    res = lines.index("*RES")
    assert lines[cap + 1:res] == [
        "1 driver:X 1.25",
        "2 branch:1 6.5",
        "3 branch:3 11.75",
        "4 receiver_sink1:A 3.0",
        "5 receiver_sink2:A 17.5",
    ]
    assert lines[res + 1:] == [
        "1 driver:X branch:1 0.4",
        "2 branch:1 branch:2 1.1",
        "3 branch:2 receiver_sink1:A 0.3",
        "4 branch:1 branch:3 2.7",
        "5 branch:3 receiver_sink2:A 0.9",
        "*END",
    ]
    assert "// branch:2 n2" in lines
    assert '*DATE "undated"' in lines and text == spef.spef_text(branch_tree(), "sky130hd")


def test_verilog_links_buffer_and_inverters():
    text = spef.verilog_text(branch_tree(), "sg13g2")
    assert "module branch (drive_in, out_sink1, out_sink2);" in text
    assert "  sg13g2_buf_8 driver (.A(drive_in), .X(branch));" in text
    assert "  sg13g2_inv_1 receiver_sink2 (.A(branch), .Y(out_sink2));" in text
    assert text.rstrip().endswith("endmodule")


@pytest.mark.parametrize("name", ["module", "met1 1mm", "1mm", "driver"])
def test_illegal_or_clashing_names_are_refused(name):
    with pytest.raises(SpefError, match="identifier|used twice"):
        spef.spef_text(branch_tree(name), "sky130hd")


O2BB2AI = "sky130_fd_sc_hd__o2bb2ai_2"


def side_driver(side=None):
    return spef.Driver(O2BB2AI, "A1_N", "Y", {"A2_N": 1, "B1": 0, "B2": 1} if side is None else side)


def test_multi_input_driver_has_side_ports_and_its_own_pins():
    verilog = spef.verilog_text(branch_tree(), "sky130hd", side_driver(), "o2bb2ai_2__branch")
    assert "module o2bb2ai_2__branch (drive_in, side_A2_N, side_B1, side_B2, out_sink1, out_sink2);" in verilog
    assert "  input side_B1;" in verilog and "  wire branch;" in verilog
    assert (f"  {O2BB2AI} driver (.A1_N(drive_in), .A2_N(side_A2_N), .B1(side_B1), .B2(side_B2), "
            ".Y(branch));") in verilog

    lines = spef.spef_text(branch_tree(), "sky130hd", side_driver(), "o2bb2ai_2__branch").splitlines()
    assert '*DESIGN "o2bb2ai_2__branch"' in lines and "*D_NET branch 40.0" in lines
    assert f"*I driver:Y O *D {O2BB2AI}" in lines
    assert "1 driver:Y 1.25" in lines and "1 driver:Y branch:1 0.4" in lines
    assert not any("driver:X" in line for line in lines)
    assert (spef.driver_input(side_driver()), spef.driver_pin(side_driver())) == ("driver/A1_N", "driver/Y")


def test_default_driver_is_the_kit_buffer(tmp_path):
    buffer = spef.buffer_driver("sg13g2")
    assert buffer == spef.Driver("sg13g2_buf_8", "A", "X", {})
    assert spef.spef_text(branch_tree(), "sg13g2") == spef.spef_text(branch_tree(), "sg13g2", buffer, "branch")
    assert spef.verilog_text(branch_tree(), "sg13g2") == spef.verilog_text(branch_tree(), "sg13g2", buffer)
    assert (spef.driver_input(), spef.driver_pin()) == ("driver/A", "driver/X")

    paths = spef.write_net(branch_tree(), "sky130hd", tmp_path, side_driver(), "o2bb2ai_2__branch")
    assert [path.name for path in paths] == ["o2bb2ai_2__branch.spef", "o2bb2ai_2__branch.v"]


@pytest.mark.parametrize("side, design, message", [
    ({"A2_N": 2}, None, r"held at 2, not 0 or 1"),
    ({"A2_N": 0.0}, None, r"held at 0\.0, not 0 or 1"),
    ({"A1_N": 1}, None, "driver pin A1_N of .* is named twice"),
    ({"B 1": 1}, None, "'B 1' is not a plain"),
    ({"B1": 1}, "module", "design 'module' is not a plain"),
])
def test_bad_driver_or_design_is_refused(side, design, message):
    with pytest.raises(SpefError, match=message):
        spef.spef_text(branch_tree(), "sky130hd", side_driver(side), design)
    with pytest.raises(SpefError, match=message):
        spef.verilog_text(branch_tree(), "sky130hd", side_driver(side), design)


def test_side_port_clashing_with_the_net_is_refused():
    with pytest.raises(SpefError, match="'side_B1' would be used twice"):
        spef.verilog_text(branch_tree("side_B1"), "sky130hd", side_driver())


def test_unknown_kit_is_refused(tmp_path):
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        spef.spef_text(branch_tree(), "nokit")
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        sta.readback("nokit", [branch_tree()], tmp_path)


def test_d_net_total_is_the_sum_of_the_caps():
    # OpenSTA ignores the *D_NET total, so it is checked here
    lines = spef.spef_text(branch_tree(), "sg13g2").splitlines()
    total = float(next(line for line in lines if line.startswith("*D_NET ")).split()[2])
    section = lines[lines.index("*CAP") + 1:lines.index("*RES")]
    assert total == pytest.approx(sum(float(line.split()[2]) for line in section), rel=1e-12)
    assert total == pytest.approx(HAND_TOTAL_FF, rel=1e-12)


# OpenSTA

@pytest.mark.parametrize("kit_name", ["sky130hd", "sg13g2"])
def test_opensta_reads_back_the_hand_sum(kit_name, tmp_path):
    # both kits' Liberty files count capacitance in pF, so a number in Liberty units would be 0.04
    run = sta.readback(kit_name, [branch_tree()], tmp_path)
    readback = run.nets["branch"]
    assert readback.wire_cap_ff == pytest.approx(HAND_TOTAL_FF, rel=1e-6)
    assert readback.warnings == ()
    assert sta.spef_warnings(run) == 0
    assert run.seconds > 0 and run.log.exists()

    # the Elmore delay to sink1 is 19.7 + 2.2 c ps with the receiver's pin capacitance c of the
    # edge at both sinks; see test_elmore_by_hand
    rise, fall = sta.receiver_pin_caps(kit_name)
    assert {"sky130hd": (4.642, 4.276), "sg13g2": (3.26597, 3.24534)}[kit_name] == \
        (pytest.approx(rise, rel=1e-4), pytest.approx(fall, rel=1e-4))
    assert readback.elmore_ps["receiver_sink1/A"] == (pytest.approx(19.7 + 2.2 * rise, rel=1e-6),
                                                      pytest.approx(19.7 + 2.2 * fall, rel=1e-6))
    assert sta.spef_elmore_rel_err([branch_tree()], run.nets, (rise, fall)).value < 1e-6


def test_opensta_reads_a_receiver_on_an_inner_node(tmp_path):
    # sink1 sits on b, which the route passes through to d and e; hand Elmore delays are
    # 41, 50 and 60.5 ps before the receivers' pin capacitance (tests/test_math.py)
    tree = RCTree.read(CASES / "inner_sink_tree.json")
    run = sta.readback("sky130hd", [tree], tmp_path)
    rise, fall = sta.receiver_pin_caps("sky130hd")
    readback = run.nets["inner_sink_tree"]
    assert readback.warnings == ()
    assert readback.wire_cap_ff == pytest.approx(15.0, rel=1e-6)

    # a pin's capacitance adds the resistance that its path shares with each node's path
    loads = {"b": 3.0 + 3.0 + 3.0, "d": 3.0 + 5.0 + 3.5, "e": 3.0 + 3.5 + 6.5}
    for label, node, base in (("sink1", "b", 41.0), ("sink2", "d", 50.0), ("sink3", "e", 60.5)):
        expected = tuple(base + loads[node] * pin for pin in (rise, fall))
        assert readback.elmore_ps[spef.receiver_pin(label)] == (pytest.approx(expected[0], rel=1e-6),
                                                                pytest.approx(expected[1], rel=1e-6))
    assert sta.spef_elmore_rel_err([tree], run.nets, (rise, fall)).value < 1e-6


def test_opensta_value_is_in_ff_with_an_ff_liberty(tmp_path):
    run = sta.readback("sky130hd", [branch_tree()], tmp_path, liberty=CASES / "spef_ff_units.lib")
    assert run.nets["branch"].wire_cap_ff == pytest.approx(HAND_TOTAL_FF, rel=1e-6)
    assert sta.spef_warnings(run) == 0

    # a pin with one capacitance of 4.5 fF loads both edges with it
    assert sta.receiver_pin_caps("sky130hd", CASES / "spef_ff_units.lib") == (4.5, 4.5)
    assert run.nets["branch"].elmore_ps["receiver_sink2/A"] == (pytest.approx(110.225 + 4.4 * 4.5, rel=1e-6),) * 2


@pytest.mark.parametrize("old, new, message", [
    ("capacitive_load_unit (1, ff);", "", "no capacitive_load_unit in ff or pf"),
    ("cell (sky130_fd_sc_hd__inv_2)", "cell (sky130_fd_sc_hd__inv_4)", "no cell sky130_fd_sc_hd__inv_2"),
    ("      capacitance : 4.5;\n", "", "has no rise capacitance"),
])
def test_receiver_pin_caps_fail_on_a_broken_liberty(tmp_path, old, new, message):
    text = (CASES / "spef_ff_units.lib").read_text()
    assert old in text
    path = tmp_path / "broken.lib"
    path.write_text(text.replace(old, new))
    with pytest.raises(StaError, match=message):
        sta.receiver_pin_caps("sky130hd", path)
    with pytest.raises(StaError, match="no such Liberty file"):
        sta.receiver_pin_caps("sky130hd", tmp_path / "absent.lib")


def test_missing_sta_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(StaError, match=r"sta \(OpenSTA\) is not on PATH"):
        sta.readback("sg13g2", [branch_tree()], tmp_path / "run")


def fake_sta(folder, monkeypatch, body):
    folder.mkdir()
    script = folder / "sta"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(0o755)
    monkeypatch.setenv("PATH", str(folder))


def test_sta_exit_status_fails(monkeypatch, tmp_path):
    fake_sta(tmp_path / "bin", monkeypatch,
             "echo 'osric net branch'\necho 'Error: 1670 branch.spef line 3, syntax error'\nexit 1\n")
    with pytest.raises(StaError, match="exited with 1 .* at net branch: Error: 1670"):
        sta.readback("sg13g2", [branch_tree()], tmp_path / "run")


def test_hanging_sta_fails(monkeypatch, tmp_path):
    fake_sta(tmp_path / "bin", monkeypatch, f"exec {shutil.which('sleep')} 5\n")
    monkeypatch.setattr(sta, "STA_TIMEOUT_S", 0.2)
    with pytest.raises(StaError, match="did not finish .*readback.tcl within 0.2 s"):
        sta.readback("sg13g2", [branch_tree()], tmp_path / "run")


def test_silent_sta_fails(monkeypatch, tmp_path):
    fake_sta(tmp_path / "bin", monkeypatch, "exit 0\n")
    with pytest.raises(StaError, match="no wire capacitance line for net branch"):
        sta.readback("sg13g2", [branch_tree()], tmp_path / "run")


ANNOTATION = ["osric elmore branch receiver_sink1/A 28.5 28.6",
              "osric elmore branch receiver_sink2/A 128.0 127.1",
              "osric annotation branch", "Found 1 unannotated drivers.", " drive_in",
              "Found 0 partially unannotated drivers.", "osric end branch", "osric done"]


@pytest.mark.parametrize("lines, message", [
    (["osric net branch", "osric cap branch 4.0000000e+01x"] + ANNOTATION, "not a number"),
    (["osric net branch", "osric cap branch"] + ANNOTATION, "garbled marker"),
    (["osric net branch", "osric cap other 40.0"] + ANNOTATION, "garbled marker"),
    (["osric net branch"] + ANNOTATION, "no wire capacitance line for net branch"),
    (["osric net branch", "osric cap branch 40.0"] + ANNOTATION[:2] + ["osric annotation branch",
      "Found 1 unannotated drivers.", " driver/X", "Found 0 partially unannotated drivers.", "osric end branch",
      "osric done"], "no full parasitic network on driver/X"),
    (["osric net branch", "osric cap branch 40.0"] + ANNOTATION[2:], "no Elmore delay lines for net branch"),
    (["osric net branch", "osric cap branch 40.0", "osric elmore branch receiver_sink1/A 28.5"] + ANNOTATION[1:],
     "garbled marker"),
    (["osric net branch", "osric cap branch 40.0", "osric elmore branch receiver_sink1/A 28.5 nan"]
     + ANNOTATION[1:], "not numbers"),
    (["osric net branch", "osric cap branch 40.0", "osric elmore branch receiver_sink1/A 28.5 late"]
     + ANNOTATION[1:], r"readback\.log: net branch: Elmore delays '28\.5 late' are not numbers"),
    (["osric net branch", "osric cap branch 40.0", "osric elmore branch receiver_sink1/A early 28.5"]
     + ANNOTATION[1:], r"readback\.log: net branch: Elmore delays 'early 28\.5' are not numbers"),
    (["osric net branch", "osric cap branch 40.0"] + ANNOTATION[:-1], "stops before its end"),
])
def test_bad_report_fails(lines, message):
    with pytest.raises(StaError, match=message):
        sta.parse_report("\n".join(lines), ["branch"], "readback.log")


def test_report_counts_complaints_per_net():
    lines = ["Warning 1: liberty", "osric net branch", "Warning 1648: branch.spef line 19, instance x:A not found.",
             "osric cap branch 40.0"] + ANNOTATION
    nets, outside = sta.parse_report("\n".join(lines), ["branch"], "readback.log")
    assert nets["branch"].wire_cap_ff == 40.0
    assert len(nets["branch"].warnings) == 1 and outside == ("Warning 1: liberty",)


# figures

def test_figure_picks_the_worst_net_in_either_order():
    first, second = branch_tree("first"), branch_tree("second")
    nets = {"first": Readback(40.4, ()), "second": Readback(39.2, ())}
    assert sta.spef_cap_rel_err([first, second], nets) == Worst(pytest.approx(0.02), "second")
    assert sta.spef_cap_rel_err([second, first], nets) == Worst(pytest.approx(0.02), "second")
    nets = {"first": Readback(38.0, ()), "second": Readback(40.4, ())}
    assert sta.spef_cap_rel_err([first, second], nets) == Worst(pytest.approx(0.05), "first")
    assert sta.spef_cap_rel_err([second, first], nets) == Worst(pytest.approx(0.05), "first")
    with pytest.raises(StaError, match="net first: no OpenSTA read-back"):
        sta.spef_cap_rel_err([first], {})


def elmore_readback(sink1, sink2):
    return Readback(40.0, (), {"receiver_sink1/A": sink1, "receiver_sink2/A": sink2})


def test_elmore_by_hand():
    # Elmore delay with a pin capacitance c at both sinks, summed by hand over branch_tree:
    # sink1 = 0.4 (38.75 + 2c) + 1.1 (3 + c) + 0.3 (3 + c) = 19.7 + 2.2 c
    # sink2 = 0.4 (38.75 + 2c) + 2.7 (29.25 + c) + 0.9 (17.5 + c) = 110.225 + 4.4 c
    tree = branch_tree()
    exact = elmore_readback((19.7 + 2.2 * 4.5, 19.7 + 2.2 * 4.0), (110.225 + 4.4 * 4.5, 110.225 + 4.4 * 4.0))
    assert sta.spef_elmore_rel_err([tree], {"branch": exact}, (4.5, 4.0)).value == pytest.approx(0.0, abs=1e-12)
    # the rise and fall delays swapped
    swapped = elmore_readback((19.7 + 2.2 * 4.0, 19.7 + 2.2 * 4.5), (110.225 + 4.4 * 4.0, 110.225 + 4.4 * 4.5))
    assert sta.spef_elmore_rel_err([tree], {"branch": swapped}, (4.5, 4.0)).value > 0.01


def test_elmore_figure_picks_the_worst_net_in_either_order():
    first, second = branch_tree("first"), branch_tree("second")
    near = elmore_readback((29.6 * 1.001, 28.5), (130.025, 127.825))
    far = elmore_readback((29.6, 28.5), (130.025 * 1.01, 127.825))
    for order in ([first, second], [second, first]):
        found = sta.spef_elmore_rel_err(order, {"first": near, "second": far}, (4.5, 4.0))
        assert found == Worst(pytest.approx(0.01), "second")
        found = sta.spef_elmore_rel_err(order, {"first": far, "second": near}, (4.5, 4.0))
        assert found == Worst(pytest.approx(0.01), "first")


def test_elmore_figure_needs_every_receiver():
    readback = Readback(40.0, (), {"receiver_sink1/A": (28.5, 28.6)})
    with pytest.raises(StaError, match="no OpenSTA Elmore delay to receiver_sink2/A"):
        sta.spef_elmore_rel_err([branch_tree()], {"branch": readback}, (4.5, 4.0))


def test_warnings_figure_adds_nets_and_liberty():
    run = ReadbackRun({"first": Readback(1.0, ("Warning 1648: a",)), "second": Readback(1.0, ("Error: b", "c"))},
                      ("Warning 2: liberty",), 0.1, Path("readback.log"))
    assert sta.spef_warnings(run) == 4


# planted fault

@pytest.mark.parametrize("fault, old, new, expected", [
    ("spef_cap_unit", "*C_UNIT 1 FF", "*C_UNIT 1 PF", 999.0),
    ("spef_res_unit", "*R_UNIT 1 KOHM", "*R_UNIT 1 OHM", 0.999),
])
def test_unit_fault_changes_the_unit_line_and_the_figure(monkeypatch, tmp_path, fault, old, new, expected):
    assert shutil.which("patch"), "patch is not on PATH"
    patch = REPOSITORY / "tests" / "faults" / f"{fault}.patch"
    copy = tmp_path / "copy"
    (copy / "osric").mkdir(parents=True)
    shutil.copy(REPOSITORY / "osric" / "spef.py", copy / "osric" / "spef.py")
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(patch)], cwd=copy, check=True)
    assert patch.read_text().startswith("Deliberate test bug")

    # load the patched copy inside the osric package, so its relative imports resolve
    location = importlib.util.spec_from_file_location(f"osric.{fault}", copy / "osric" / "spef.py")
    patched = importlib.util.module_from_spec(location)
    location.loader.exec_module(patched)

    clean = spef.spef_text(branch_tree(), "sg13g2").splitlines()
    planted = patched.spef_text(branch_tree(), "sg13g2").splitlines()
    changed = [(a, b) for a, b in zip(clean, planted) if a != b]
    assert changed == [(old, new)] and len(clean) == len(planted)

    monkeypatch.setattr(spef, "spef_text", patched.spef_text)
    tree = branch_tree()
    run = sta.readback("sg13g2", [tree], tmp_path / "run")
    if fault == "spef_cap_unit":
        worst = sta.spef_cap_rel_err([tree], run.nets)
    else:
        worst = sta.spef_elmore_rel_err([tree], run.nets, sta.receiver_pin_caps("sg13g2"))
    assert worst.value > 1e-4
    assert worst.value == pytest.approx(expected, rel=1e-5)
