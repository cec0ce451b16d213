"""Stage sample, driver arcs, table lookup, the Elmore baseline and the stage findings."""

import math
from pathlib import Path

import pytest

from osric import stages
from osric.findings import FindingError, StageFinding, rank, worst_stages
from osric.liberty.reader import LibraryError, LookupTable, Pin, TimingGroup, Cell, Library, evaluate
from osric.rctree import RCTree

CASES = Path(__file__).parent / "cases"


# sample

def write(tmp_path, text, kit="sky130hd"):
    path = tmp_path / f"{kit}.toml"
    path.write_text(text)
    return path


def test_both_samples_read():
    for kit in ("sky130hd", "sg13g2"):
        sample = stages.read_sample(kit)
        assert len(sample) == 13 + 3 * 7
        assert len({stage.name for stage in sample}) == len(sample)


@pytest.mark.parametrize("text, message", [
    ('[[driver]]\ncell = "x"\npin = "A"\nnets = ["met1_1mm"]\nwidth = 2\n', "unknown key 'width'"),
    ('[[driver]]\ncell = "x"\npin = "A"\nside = {B = 2}\nnets = ["met1_1mm"]\n', "0 or 1"),
    ('[[driver]]\ncell = "x"\npin = "A"\nside = {B = true}\nnets = ["met1_1mm"]\n', "0 or 1"),
    ('[[driver]]\ncell = "x"\npin = "A"\nnets = ["met9_1mm"]\n', "no net spec"),
    ('[[driver]]\ncell = "x"\npin = "A"\nnets = ["met1_1mm", "met1_1mm"]\n', "given twice"),
    ('[[driver]]\ncell = "x"\npin = "A"\nnets = []\n', "list of net names"),
    ('[[driver]]\ncell = "x"\nnets = ["met1_1mm"]\n', "cell and pin"),
    ('stage = 1\n', "unknown key 'stage'"),
    ('[[driver]\n', "does not parse"),
])
def test_garbled_sample_fails(tmp_path, text, message):
    with pytest.raises(stages.StageError, match=message):
        stages.read_sample("sky130hd", write(tmp_path, text))


def test_missing_sample_fails(tmp_path):
    with pytest.raises(stages.StageError, match="no stage sample"):
        stages.read_sample("sky130hd", tmp_path / "none.toml")


def test_unknown_kit_fails():
    with pytest.raises(Exception, match="unknown kit 'nokit'"):
        stages.read_sample("nokit")


def test_short_names():
    assert stages.short_name("sky130_fd_sc_hd__o2bb2ai_2") == "o2bb2ai_2"
    assert stages.short_name("sg13g2_buf_8") == "buf_8"


# driver arcs on a hand-made library

def table(values, index_1=(5.0, 20.0, 80.0), index_2=(1.0, 10.0)):
    return LookupTable(tuple(index_1), tuple(index_2), tuple(tuple(row) for row in values))


def group(pin, when, sense, base):
    rows = [[base + 10 * i + j for j in range(2)] for i in range(3)]
    tables = {name: table(rows) for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    return TimingGroup(pin, sense, when, tables)


def library(function="!(A&B)", groups=None):
    pins = {
        "A": Pin("A", "input", 2.0, 2.1), "B": Pin("B", "input", 2.0, 2.1),
        "Y": Pin("Y", "output", function=function,
                 timing=tuple(groups if groups is not None else [group("A", "", "negative_unate", 100.0)])),
    }
    return Library(Path("hand.lib"), {"nand": Cell("nand", pins)})


def test_arc_takes_the_group_whose_when_holds():
    groups = [group("A", "", "negative_unate", 100.0), group("A", "B", "negative_unate", 50.0),
              group("A", "!B", "negative_unate", 70.0)]
    arc = stages.driver_arc(library(groups=groups),
                            stages.Driver("nand", "A", (("B", 1),)))
    assert arc.when == "B" and arc.tables["cell_rise"].values[0][0] == 50.0
    assert arc.sense == "negative_unate" and arc.output == "Y"
    assert arc.transitions == (20.0, 20.0)


def test_arc_without_when_groups_takes_the_plain_one():
    arc = stages.driver_arc(library(), stages.Driver("nand", "A", (("B", 1),)))
    assert arc.when == "" and arc.tables["cell_rise"].values[0][0] == 100.0
    assert arc.output_edge("rise") == "fall" and arc.input_edge("fall") == "rise"


@pytest.mark.parametrize("driver, message", [
    (stages.Driver("nand", "A", (("B", 0),)), "does not follow A"),
    (stages.Driver("nand", "A", ()), "side inputs of A are B"),
    (stages.Driver("nand", "C", (("B", 1),)), "C is not an input"),
    (stages.Driver("nor", "A", (("B", 1),)), "no cell nor"),
])
def test_arc_rejects(driver, message):
    with pytest.raises((stages.StageError, LibraryError), match=message):
        stages.driver_arc(library(), driver)


def test_arc_sense_must_match_the_function():
    with pytest.raises(stages.StageError, match="positive_unate in the library but negative_unate"):
        stages.driver_arc(library(groups=[group("A", "", "positive_unate", 1.0)]),
                          stages.Driver("nand", "A", (("B", 1),)))


def test_arc_with_two_matching_groups_fails():
    groups = [group("A", "B", "negative_unate", 1.0), group("A", "B", "negative_unate", 2.0)]
    with pytest.raises(stages.StageError, match="2 timing groups"):
        stages.driver_arc(library(groups=groups), stages.Driver("nand", "A", (("B", 1),)))


@pytest.mark.parametrize("expression, levels, value", [
    ("(!B1&!B2) | (A1_N&A2_N)", {"A1_N": 1, "A2_N": 1, "B1": 1, "B2": 1}, 1),
    ("(!B1&!B2) | (A1_N&A2_N)", {"A1_N": 0, "A2_N": 1, "B1": 1, "B2": 1}, 0),
    ("!(A&B)", {"A": 1, "B": 1}, 0),
    ("A|B&!A", {"A": 0, "B": 1}, 1),
])
def test_boolean(expression, levels, value):
    assert evaluate(expression, levels) == value


@pytest.mark.parametrize("expression, message", [
    ("(A&B", "unclosed"), ("A&", "missing a term"), ("A B", "stray"), ("A&C", "names C"), ("A+B", "does not parse"),
])
def test_garbled_boolean_fails(expression, message):
    with pytest.raises(LibraryError, match=message):
        evaluate(expression, {"A": 1, "B": 0})


# table lookup: corners all differ

LOOKUP = table([[1.0, 2.0, 4.0], [3.0, 7.0, 15.0], [6.0, 11.0, 30.0]], index_1=(10.0, 20.0, 40.0),
               index_2=(1.0, 2.0, 4.0))


@pytest.mark.parametrize("x, y, value", [
    (10.0, 1.0, 1.0), (40.0, 4.0, 30.0),
    # off the grid in both axes, in the first interval: u = 0.5, v = 0.25
    (15.0, 1.25, 0.375 * 1.0 + 0.375 * 3.0 + 0.125 * 2.0 + 0.125 * 7.0),
    # the last interval of both axes: u = 0.25, v = 0.5
    (25.0, 3.0, 0.375 * 7.0 + 0.125 * 11.0 + 0.375 * 15.0 + 0.125 * 30.0),
    # past both ends, straight on from the last interval: u = 1.5, v = 1.5
    (50.0, 5.0, 0.25 * 7.0 - 0.75 * 11.0 - 0.75 * 15.0 + 2.25 * 30.0),
    # before the first point of index_2: v = -0.5
    (20.0, 0.5, 1.5 * 3.0 - 0.5 * 7.0),
])
def test_lookup_by_hand(x, y, value):
    assert stages.lookup(LOOKUP, x, y) == pytest.approx(value, rel=1e-12)


def test_lookup_at_a_non_finite_point_fails():
    with pytest.raises(stages.StageError, match="non-finite"):
        stages.lookup(LOOKUP, math.nan, 1.0)


# Elmore baseline on the three-node tree

def test_elmore_stage_by_hand():
    tree = RCTree.read(CASES / "math_three_node.json")
    flat = table([[50.0, 60.0], [50.0, 60.0], [50.0, 60.0]], index_1=(5.0, 20.0, 80.0), index_2=(0.0, 20.0))
    arc = stages.DriverArc("cell", "A", "X", "positive_unate", "",
                           {"cell_rise": flat, "cell_fall": table([[10.0, 30.0]] * 3, index_2=(0.0, 20.0))},
                           (20.0, 20.0))
    delays = stages.elmore_stage(tree, arc, {"rise": 2.0, "fall": 1.0}, 20.0)
    # rise: nodes 1.5, 7 and 3 + 2 fF, total 13.5 fF; table 50 + 10 * 13.5 / 20
    rise = 50.0 + 10.0 * 13.5 / 20.0 + 0.4 * (7.0 + 5.0) + 1.3 * 5.0
    # fall: 3 + 1 fF at the sink, total 12.5 fF; table 10 + 20 * 12.5 / 20
    fall = 10.0 + 20.0 * 12.5 / 20.0 + 0.4 * (7.0 + 4.0) + 1.3 * 4.0
    assert delays == {("rise", "sink_b"): pytest.approx(rise), ("fall", "sink_b"): pytest.approx(fall)}


# findings

def finding(ratio_delay, calculator="dmp_ceff_elmore", net="n", sink="sink1", transition=20.0, edge="rise"):
    # ours 100 ps, so the bound is 5 ps and the delay error is 5 ps times the ratio
    return StageFinding(net=net, driver="buf", calculator=calculator, edge=edge, sink=sink,
                        transition_ps=transition, delay_theirs=100.0 + 5.0 * ratio_delay, delay_ours=100.0,
                        slew_theirs=40.0, slew_ours=40.0)


def test_finding_ratio_by_hand():
    item = StageFinding(net="n", driver="buf", calculator="lumped_cap", edge="fall", sink="s", transition_ps=11.0,
                        delay_theirs=44.0, delay_ours=100.0, slew_theirs=30.0, slew_ours=20.0)
    assert item.delay_error == pytest.approx(-0.56)
    assert item.delay_ratio == pytest.approx(56.0 / 5.0)
    # slew: 10 ps over max(1 ps, 2 ps)
    assert item.slew_ratio == pytest.approx(5.0)
    assert item.ratio == pytest.approx(11.2)


def test_elmore_finding_has_no_slew():
    item = StageFinding(net="n", driver="buf", calculator="elmore", edge="rise", sink="s", transition_ps=11.0,
                        delay_theirs=101.0, delay_ours=100.0)
    assert item.slew_ratio is None and item.ratio == pytest.approx(0.2)


@pytest.mark.parametrize("values", [(0.5, 3.0), (3.0, 0.5)])
def test_ranking_puts_the_largest_first_in_both_orders(values):
    findings = [finding(value, net=f"net{index}") for index, value in enumerate(values)]
    ranked = rank(findings)
    assert [item.ratio for item in ranked] == pytest.approx([3.0, 0.5])


@pytest.mark.parametrize("values", [(0.5, 3.0), (3.0, 0.5)])
def test_worst_stage_takes_the_larger_over_sinks(values):
    findings = [finding(values[0], sink="sink1"), finding(values[1], sink="sink2")]
    worst = worst_stages(findings)
    assert list(worst) == [("buf", "n", "dmp_ceff_elmore", "rise")]
    assert worst[("buf", "n", "dmp_ceff_elmore", "rise")].ratio == pytest.approx(3.0)


@pytest.mark.parametrize("field, value", [("delay_theirs", math.nan), ("delay_ours", None), ("slew_ours", None)])
def test_garbled_finding_fails(field, value):
    values = dict(net="n", driver="buf", calculator="unit", edge="rise", sink="s", transition_ps=1.0,
                  delay_theirs=1.0, delay_ours=1.0, slew_theirs=1.0, slew_ours=1.0)
    values[field] = value
    with pytest.raises(FindingError):
        StageFinding(**values)


# ngspice: the stage deck of buf_8 into 1 mm of met1

STAGE_CASES = CASES / "stages"


@pytest.fixture(scope="module")
def stage_build(tmp_path_factory):
    from osric.liberty.reader import read_library

    build = tmp_path_factory.mktemp("build")
    stages.copy_setups("sky130hd", ["sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__inv_2"], build)
    return build, read_library(STAGE_CASES / "sky130hd_stage_cells.lib")


def buffer_stage():
    return stages.Stage("sky130hd", stages.Driver("sky130_fd_sc_hd__buf_8", "A"), "met1_1mm")


def test_stage_against_a_ten_times_smaller_step(stage_build):
    build, library = stage_build
    tree = RCTree.read(STAGE_CASES / "met1_1mm.rctree.json")
    coarse = stages.simulate(buffer_stage(), tree, library, build)
    fine = stages.simulate(buffer_stage(), tree, library, build, step_scale=0.1)
    assert set(coarse.measures) == set(fine.measures)
    assert len(coarse.measures) == 4 * 2
    for key, measured in coarse.measures.items():
        reference = fine.measures[key]
        for name in ("delay_ps", "slew_ps"):
            ours, theirs = getattr(measured, name), getattr(reference, name)
            assert abs(ours - theirs) <= max(0.005 * abs(theirs), 0.2), (key, name, ours, theirs)
    # the sink switches after the driver pin and the wire slows the edge
    for run in coarse.runs:
        driver = coarse.measures[(run.key, stages.FULL, stages.DRIVER_LABEL)]
        sink = coarse.measures[(run.key, stages.FULL, "sink1")]
        assert sink.delay_ps > driver.delay_ps and sink.slew_ps > driver.slew_ps


def test_a_run_that_stops_before_the_sink_settles_fails(stage_build, monkeypatch):
    from osric.spice.run import SpiceError

    build, library = stage_build
    tree = RCTree.read(STAGE_CASES / "met1_1mm.rctree.json")
    monkeypatch.setattr(stages, "STOP_ELMORE_MULTIPLE", 0)
    monkeypatch.setattr(stages, "STOP_TRANSITIONS", 0.0)
    with pytest.raises(SpiceError, match=r"stage buf_8__met1_1mm .*failed measure full_\w+_slew at input"):
        stages.simulate(buffer_stage(), tree, library, build)


def test_run_times_by_hand():
    from osric.kits import Header

    header = Header(source="hand", input_threshold_rise=0.5, input_threshold_fall=0.5, output_threshold_rise=0.5,
                    output_threshold_fall=0.5, slew_lower_rise=0.2, slew_lower_fall=0.2, slew_upper_rise=0.8,
                    slew_upper_fall=0.8, slew_derate=0.5, nom_voltage=1.8, nom_temperature=25.0,
                    nom_process=1.0, time_unit_ps=1000.0)
    # two sinks, the slower one behind 2 kOhm
    tree = RCTree(name="fork", root="in", capacitance={"in": 1.0, "a": 4.0, "b": 3.0, "c": 2.0},
                  resistors=(("in", "a", 0.5), ("a", "b", 0.25), ("a", "c", 2.0)), taps={},
                  sinks={"near": "b", "far": "c"})
    delay = table([[100.0, 100.0]] * 3, index_2=(0.0, 100.0))
    slew = table([[40.0, 40.0]] * 3, index_2=(0.0, 100.0))
    arc = stages.DriverArc("cell", "A", "X", "negative_unate", "",
                           {"cell_rise": delay, "cell_fall": delay, "rise_transition": slew, "fall_transition": slew},
                           (20.0, 80.0))
    runs = stages.stage_runs(header, arc, tree, {"rise": 0.0, "fall": 1.0})
    assert [(run.transition_ps, run.input, run.output) for run in runs] == [
        (20.0, "rise", "fall"), (20.0, "fall", "rise"), (80.0, "rise", "fall"), (80.0, "fall", "rise")]
    # the far sink, with 1 fF of receiver at each sink on a falling output: 0.5 * 12 + 2 * 3
    slowest = 0.5 * (4.0 + 3.0 + 2.0 + 2.0) + 2.0 * 3.0
    # a transition of 20 ps at a derate of 0.5 is 10 ps between 20% and 80%, a full ramp of 10 / 0.6 ps
    assert runs[0].ramp == pytest.approx(10.0 / 0.6 * 1e-12)
    assert runs[0].stop == pytest.approx((10.0 + 10.0 / 0.6 + 100.0 + 3 * 20.0 + 12 * slowest) * 1e-12)
    assert runs[0].step == pytest.approx(0.075 * 20.0 * 1e-12)
    # a rising output sees no receiver capacitance here
    assert runs[1].stop == pytest.approx((10.0 + 10.0 / 0.6 + 100.0 + 3 * 20.0 + 12 * (0.5 * 9.0 + 2.0 * 2.0)) * 1e-12)
    assert runs[0].levels == (0.0, 1.8) and runs[1].levels == (1.8, 0.0)
    assert runs[0].key == "fall20" and runs[3].key == "rise80"


# the bench's findings of one stage, on stand-in OpenSTA results

class StandInCheck:
    def __init__(self, arrivals, failed=False):
        self.arrivals, self.failed = arrivals, failed
        self.message = "sta exited 139 under arnoldi: signal 11" if failed else ""

    def sink(self, transition, edge, sink):
        from osric.sta.timing import SinkTiming

        value = self.arrivals[(transition, edge)]
        return SinkTiming(value - 1.0, 1.0, value, 30.0, (f"{value - 1:.6f}", "1.000000", f"{value:.6f}", "30.000000"))

    def numbers(self, edge):
        return {(transition, "sink1"): self.sink(transition, key, "sink1").printed
                for (transition, key) in self.arrivals if key == edge}


class StandInDcalc:
    failed = False

    def breakdown(self, transition, edge):
        from types import SimpleNamespace

        # the stand-in check times the cell at its arrival less 1 ps; the lookup says 103 ps
        return SimpleNamespace(delay_ps=103.0, summary=lambda: f"breakdown {edge} {transition:g}")


def stand_in_stage(arrivals_of):
    from osric.benches import stages as bench
    from osric.stages import Measured, StageRun

    tree = RCTree.read(CASES / "math_three_node.json")
    tree = RCTree(name="wire", root=tree.root, capacitance=tree.capacitance, resistors=tree.resistors, taps={},
                  sinks={"sink1": "b"})
    stage = stages.Stage("sky130hd", stages.Driver("buf", "A"), "wire")
    arc = stages.DriverArc("buf", "A", "X", "positive_unate", "", {}, (10.0, 50.0))
    measures = {(stages.run_key(edge, transition), stages.FULL, "sink1"): Measured(100.0, 30.0)
                for edge in stages.EDGES for transition in arc.transitions}
    simulated = StageRun(stage, arc, (), measures, {})
    checks = {name: StandInCheck(arrivals, failed=arrivals is None) for name, arrivals in arrivals_of.items()}
    elmore = {transition: {(edge, "sink1"): 100.0 for edge in stages.EDGES} for transition in arc.transitions}
    return bench.stage_findings(stage, arc, tree, simulated, checks, {name: StandInDcalc() for name in checks}, elmore)


def arrivals(value):
    return {(transition, edge): value for transition in (10.0, 50.0) for edge in stages.EDGES}


def test_a_result_equal_to_every_digit_falls_back_and_one_digit_off_does_not():
    last_digit = arrivals(104.0)
    last_digit[(50.0, "fall")] = 104.000001
    findings, fallen, failed = stand_in_stage({"dmp_ceff_elmore": arrivals(104.0), "prima": arrivals(104.0),
                                               "ccs_ceff": last_digit})
    assert sorted(fallen) == [("ccs_ceff", "rise"), ("prima", "fall"), ("prima", "rise")]
    assert not failed
    calculators = {item.calculator for item in findings}
    assert calculators == {"dmp_ceff_elmore", "ccs_ceff", "elmore"}
    # ccs_ceff's rising edge equals the reference's too, so only its falling edge is compared
    assert {item.edge for item in findings if item.calculator == "ccs_ceff"} == {"fall"}
    assert all(item.breakdown == f"breakdown {item.edge} {item.transition_ps:g}"
               for item in findings if item.calculator == "dmp_ceff_elmore")
    # ccs_ceff's falling edge times the cell at 103.000001 ps, within the lookup's printed digits
    assert all(item.breakdown == f"breakdown fall {item.transition_ps:g}"
               for item in findings if item.calculator == "ccs_ceff")


def test_a_breakdown_whose_delay_is_not_the_timed_one_says_so():
    findings, _, _ = stand_in_stage({"dmp_ceff_elmore": arrivals(104.0), "arnoldi": arrivals(110.0)})
    lines = {item.breakdown for item in findings if item.calculator == "arnoldi"}
    assert lines == {f"breakdown {edge} {transition:g}; report_checks timed the cell at 109 ps"
                     for edge in stages.EDGES for transition in (10.0, 50.0)}


def test_a_failed_calculator_is_recorded_and_left_out_of_the_findings():
    findings, fallen, failed = stand_in_stage({"dmp_ceff_elmore": arrivals(104.0), "arnoldi": None})
    assert failed == {"arnoldi": "sta exited 139 under arnoldi: signal 11"}
    assert "arnoldi" not in {item.calculator for item in findings}
    # four findings each for dmp_ceff_elmore and the Elmore baseline: two edges at two transitions
    assert len(findings) == 8 and not fallen
    assert {round(item.ratio, 9) for item in findings if item.calculator == "dmp_ceff_elmore"} == {0.8}


# our Liberty as the stage bench reads it

STAGE_LIBERTY = CASES / "stages" / "sky130hd_stage_cells.lib"


def test_library_in_ps_and_ff():
    from osric.liberty.reader import read_library

    library = read_library(STAGE_LIBERTY)
    inverter = library.cell("sky130_fd_sc_hd__inv_2")
    assert inverter.inputs == ["A"] and inverter.outputs == ["Y"]
    assert (inverter.pins["A"].rise_capacitance, inverter.pins["A"].fall_capacitance) == (4.11259, 4.11226)
    assert stages.receiver_capacitance(library, "sky130hd") == {"rise": 4.11259, "fall": 4.11226}
    arc = stages.driver_arc(library, stages.Driver("sky130_fd_sc_hd__o2bb2ai_2", "A1_N",
                                                   (("A2_N", 1), ("B1", 1), ("B2", 1))))
    assert arc.when == "A2_N&B1&B2" and arc.sense == "positive_unate"
    assert arc.tables["cell_rise"].index_1[:2] == (5.0, 11.29) and arc.transitions == (11.29, 130.2)


@pytest.mark.parametrize("old, new, message", [
    ('time_unit : "1ns"', 'time_unit : "1xs"', "time_unit '1xs' is not understood"),
    ("capacitive_load_unit (1, pf)", "capacitive_load_unit (1, nf)", "capacitive_load_unit .* is not understood"),
    ('index_1 ("0.005, 0.01129,', 'index_1 ("0.01129, 0.005,', "does not rise strictly"),
    ("related_pin : \"A\";", "related_pin : \"\";", "no related_pin"),
])
def test_garbled_library_fails(tmp_path, old, new, message):
    from osric.liberty.reader import read_library

    text = STAGE_LIBERTY.read_text()
    assert old in text
    path = tmp_path / "garbled.lib"
    path.write_text(text.replace(old, new))
    with pytest.raises(LibraryError, match=message):
        read_library(path)


def test_missing_library_fails(tmp_path):
    from osric.liberty.reader import read_library

    with pytest.raises(LibraryError, match="no such Liberty file"):
        read_library(tmp_path / "none.lib")


@pytest.mark.parametrize("delay_theirs, slew_theirs, ratio", [(110.0, 41.0, 2.0), (101.0, 50.0, 5.0)])
def test_finding_ratio_is_the_larger_of_delay_and_slew_in_either_order(delay_theirs, slew_theirs, ratio):
    # 5 ps and 2 ps bounds: delay 10 ps off against slew 1 ps, then delay 1 ps against slew 10 ps
    item = StageFinding(net="n", driver="buf", calculator="arnoldi", edge="rise", sink="s", transition_ps=11.0,
                        delay_theirs=delay_theirs, delay_ours=100.0, slew_theirs=slew_theirs, slew_ours=40.0)
    assert item.ratio == pytest.approx(ratio)


# the stage report

def stage_summary():
    from dataclasses import asdict

    findings = [finding(3.0, calculator="arnoldi", net="wire_b"), finding(0.5, net="wire_a"),
                StageFinding(net="wire_a", driver="buf", calculator="elmore", edge="fall", sink="sink1",
                             transition_ps=20.0, delay_theirs=90.0, delay_ours=100.0)]
    return {"kit": "sky130hd", "corner": "tt_025C_1v80", "library": "our.lib", "seconds": 12.0, "points": 100,
            "calculators": ["arnoldi", "dmp_ceff_elmore", "prima"], "stages": ["buf__wire_a", "buf__wire_b"],
            "left_out": {}, "findings": [asdict(item) for item in rank(findings)],
            "fallen_back": [["buf__wire_a", "prima", "rise"]], "failures": [["buf__wire_b", "arnoldi", "exit 139"]],
            "table": {"arnoldi rise": {"stages": 1, "worst": 3.0, "median": 3.0, "within": 0.0},
                      "prima rise": {"stages": 0, "worst": None, "median": None, "within": None}}}


@pytest.mark.parametrize("percent, label", [(-20.0001, "<-20"), (-20.0, "-20..-10"), (-2.0001, "-5..-2"),
                                            (1.9999, "-2..2"), (2.0, "2..5"), (19.9999, "10..20"), (20.0, ">20")])
def test_error_bins_just_past_each_edge(percent, label):
    from osric.report import ERROR_LABELS, error_bin

    assert ERROR_LABELS[error_bin(percent)] == label


def test_error_bin_of_a_non_finite_error_fails():
    from osric.report import ReportError, error_bin

    with pytest.raises(ReportError, match="no bin"):
        error_bin(math.inf)


def test_stage_report_lists_histograms_fallbacks_failures_and_findings(tmp_path):
    from osric.report import stage_plot, stage_report

    text = stage_report(stage_summary())
    lines = text.splitlines()
    # delay errors: arnoldi +15% (10..20), dmp_ceff_elmore +2.5% (2..5), elmore -10% (-10..-5)
    assert "arnoldi            rise           0         0         0         0         0         0         0" \
           "         1         0" in lines
    assert "elmore             fall           0         0         1         0         0         0         0" \
           "         0         0" in lines
    assert "  prima              rise  1 stages" in lines
    assert "  buf__wire_b                     arnoldi            exit 139" in lines
    first = lines.index(next(line for line in lines if line.startswith("findings by bound ratio")))
    assert lines[first + 2].split()[:4] == ["3", "buf", "wire_b", "arnoldi"]
    assert [path.name for path in stage_plot(stage_summary(), tmp_path)] == ["stage_delay_error.png",
                                                                             "stage_slew_error.png"]


@pytest.mark.parametrize("change, message", [
    (lambda summary: summary.pop("findings"), "no findings"),
    (lambda summary: summary["findings"][0].update(delay_ours="x"), "no number delay_ours"),
])
def test_garbled_stage_summary_fails(tmp_path, change, message):
    import json

    from osric.report import ReportError, read_stage_summary

    summary = stage_summary()
    change(summary)
    path = tmp_path / "results.json"
    path.write_text(json.dumps(summary))
    with pytest.raises(ReportError, match=message):
        read_stage_summary(path)
    with pytest.raises(ReportError, match="run the stage bench first"):
        read_stage_summary(tmp_path / "none.json")


def test_figures_are_named_as_signoff_reads_them():
    from osric.benches.stages import figure_lines

    summary = stage_summary()
    summary["table"]["elmore fall"] = {"stages": 2, "worst": 1.5, "median": 1.25, "within": 0.5}
    lines = figure_lines(summary)
    assert lines[:4] == ["stages = 2", "left_out = 0", "calculators = 3", "sta_failures = 1"]
    assert "prima_rise_fallen_back = 1" in lines and "prima_rise_compared = 0" in lines
    assert "arnoldi_rise_worst_ratio = 3" in lines and "elmore_fall_within_share = 0.5" in lines
    assert not any(line.startswith("elmore_fall_fallen_back") for line in lines)
    assert all(" = " in line and "." not in line.split(" = ")[0] for line in lines)
