"""OpenSTA's timing of one stage: report_checks and report_dcalc, their parsing and the fallback mark."""

import shutil
from pathlib import Path

import pytest

from osric.rctree import RCTree
from osric.sta import StaError, timing
from osric.sta.timing import Failure, LibertyUnits, StageCheck

CASES = Path(__file__).parent / "cases" / "stages"
FIXTURES = Path(__file__).parent / "fixtures" / "sta"
LIBERTY = CASES / "sky130hd_stage_cells.lib"
TRANSITIONS = (11.3, 130.0)
# the units of our Liberty: ns, pF and kOhm
OURS = LibertyUnits(1000.0, 1000.0, 1.0)

BUFFER = timing.Driver("sky130_fd_sc_hd__buf_8", "A", "X", {})
O2BB2AI = timing.Driver("sky130_fd_sc_hd__o2bb2ai_2", "A1_N", "Y", {"A2_N": 1, "B1": 1, "B2": 1})
BUFFER_STAGE = "buf_8__met1_1mm"
O2BB2AI_STAGE = "o2bb2ai_2__met1_fork_tree"


def stage_files(folder, net, driver, stage):
    tree = RCTree.read(CASES / f"{net}.rctree.json")
    timing.write_stage(tree, "sky130hd", driver, folder, stage)
    return tree


def fixture(name):
    return (FIXTURES / name).read_text()


def parse_buffer(text, calculator="dmp_ceff_elmore"):
    return timing.parse_checks(text, BUFFER_STAGE, calculator, BUFFER, ["sink1"], TRANSITIONS, "fixture")


def buffer_check(calculator):
    text = fixture(f"{BUFFER_STAGE}.{calculator}.checks.log")
    return StageCheck(BUFFER_STAGE, calculator, parse_buffer(text, calculator), None, (), 0.1, Path("checks.log"))


# report_checks

def test_sink_numbers_match_the_report_read_by_hand():
    timings = parse_buffer(fixture(f"{BUFFER_STAGE}.dmp_ceff_elmore.checks.log"))
    assert len(timings) == 4
    rise = timings[(11.3, "rise", "sink1")]
    # driver/X and receiver_sink1/A lines of the first report
    assert rise.printed == ("110.396378", "38.500462", "148.896835", "143.260193")
    assert (rise.cell_delay_ps, rise.wire_delay_ps, rise.arrival_ps, rise.slew_ps) == \
        (110.396378, 38.500462, 148.896835, 143.260193)

    text = fixture(f"{O2BB2AI_STAGE}.dmp_ceff_elmore.checks.log")
    timings = timing.parse_checks(text, O2BB2AI_STAGE, "dmp_ceff_elmore", O2BB2AI, ["sink1", "sink2", "sink3"],
                                  TRANSITIONS, "fixture")
    assert len(timings) == 12
    assert timings[(130.0, "fall", "sink2")].printed == ("159.270615", "0.296679", "159.567291", "84.842331")


@pytest.mark.parametrize("old, new, message", [
    ("             143.260193   38.500462  148.896835 ^ receiver_sink1/A (sky130_fd_sc_hd__inv_2)\n", "",
     "rise at sink1 from 11.3 ps: no line for receiver_sink1/A"),
    ("38.500462", "38.5OO462", "rise at sink1 from 11.3 ps: unparsed number in '143.260193   38.5OO462"),
    ("osric path 1 fall sink1\n", "", "rise at sink1 from 130.0 ps: 2 path reports, not one"),
    ("   6.167110   11.300000", "   6.167110   11300.000000",
     "rise at sink1 from 11.3 ps: the transition at drive_in is 11300.000000 ps, not the 11.3 ps given"),
])
def test_broken_path_names_stage_calculator_and_sink(old, new, message):
    text = fixture(f"{BUFFER_STAGE}.dmp_ceff_elmore.checks.log")
    assert old in text
    with pytest.raises(StaError, match=f"stage {BUFFER_STAGE} under dmp_ceff_elmore, {message}"):
        parse_buffer(text.replace(old, new, 1))


@pytest.mark.parametrize("old, new, message", [
    ("osric done\n", "", "stops before its end"),
    ("osric units 1.000000e-12", "osric units 1.000000e-09", "does not report in ps and fF"),
])
def test_broken_log_fails(old, new, message):
    text = fixture(f"{BUFFER_STAGE}.dmp_ceff_elmore.checks.log")
    assert old in text
    with pytest.raises(StaError, match=message):
        parse_buffer(text.replace(old, new, 1))


# fallback

def test_fallen_back_needs_every_printed_digit():
    prima, reference = buffer_check("prima"), buffer_check("dmp_ceff_elmore")
    for edge in timing.EDGES:
        assert timing.fallen_back(prima.numbers(edge), reference.numbers(edge))

    # one wire delay one step off in its last printed digit, in either order
    changed = dict(prima.numbers("fall"))
    numbers = list(changed[(130.0, "sink1")])
    numbers[1] = numbers[1][:-1] + str((int(numbers[1][-1]) + 1) % 10)
    changed[(130.0, "sink1")] = tuple(numbers)
    assert not timing.fallen_back(changed, reference.numbers("fall"))
    assert not timing.fallen_back(reference.numbers("fall"), changed)

    with pytest.raises(StaError, match="must be the same sinks and transitions"):
        timing.fallen_back({(11.3, "sink1"): numbers}, reference.numbers("fall"))


# real runs

def test_case_analysis_picks_the_when_group(tmp_path):
    tree = stage_files(tmp_path, "met1_fork_tree", O2BB2AI, O2BB2AI_STAGE)
    checks, breakdowns = {}, {}
    for cased in (True, False):
        checks[cased] = timing.check_stage(O2BB2AI_STAGE, tree, O2BB2AI, LIBERTY, "dmp_ceff_elmore", TRANSITIONS,
                                           tmp_path / f"checks_{cased}", source=tmp_path, cased=cased)
        breakdowns[cased] = timing.dcalc_stage(O2BB2AI_STAGE, O2BB2AI, LIBERTY, "dmp_ceff_elmore", TRANSITIONS,
                                               tmp_path / f"dcalc_{cased}", source=tmp_path, cased=cased)
    assert "set_case_analysis 1 [get_ports {side_B1}]" in (tmp_path / "checks_True" / "checks.tcl").read_text()
    assert "set_case_analysis" not in (tmp_path / "checks_False" / "checks.tcl").read_text()

    for transition in TRANSITIONS:
        for edge in timing.EDGES:
            cased = checks[True].sink(transition, edge, "sink1").cell_delay_ps
            uncased = checks[False].sink(transition, edge, "sink1").cell_delay_ps
            arc = breakdowns[True].breakdown(transition, edge)
            assert arc.when == "(A2_N*B1)*B2"
            assert cased == pytest.approx(arc.delay_ps, abs=1e-3)

            # without case analysis OpenSTA takes the slowest of the four groups of A1_N
            groups = [arc for arc in breakdowns[False].arcs if (arc.transition_ps, arc.edge) == (transition, edge)]
            assert len(groups) == 4
            assert uncased == pytest.approx(max(arc.delay_ps for arc in groups), abs=1e-3)
            assert uncased > cased + 0.5
    with pytest.raises(StaError, match="4 enabled rise arcs at 11.3 ps"):
        breakdowns[False].breakdown(11.3, "rise")


def test_transition_in_ps_reaches_the_table_as_the_same_time(tmp_path):
    assert timing.liberty_units(LIBERTY) == OURS
    tree = stage_files(tmp_path, "met1_1mm", BUFFER, BUFFER_STAGE)
    check = timing.check_stage(BUFFER_STAGE, tree, BUFFER, LIBERTY, "dmp_ceff_elmore", (50.0,), tmp_path / "checks",
                               source=tmp_path)
    dcalc = timing.dcalc_stage(BUFFER_STAGE, BUFFER, LIBERTY, "dmp_ceff_elmore", (50.0,), tmp_path / "dcalc",
                               source=tmp_path)
    for edge in timing.EDGES:
        # the table's input_net_transition is printed in ns
        assert dcalc.breakdown(50.0, edge).table_transition_ps == pytest.approx(50.0, abs=1e-3)
        assert check.sink(50.0, edge, "sink1").cell_delay_ps == pytest.approx(dcalc.breakdown(50.0, edge).delay_ps,
                                                                              abs=1e-3)
        assert 50 < check.sink(50.0, edge, "sink1").cell_delay_ps < 500


def test_liberty_units(tmp_path):
    text = LIBERTY.read_text()
    path = tmp_path / "units.lib"
    path.write_text(text.replace('time_unit : "1ns"', 'time_unit : "1ps"').replace("(1, pf)", "(1, ff)"))
    assert timing.liberty_units(path) == LibertyUnits(1.0, 1.0, 1.0)
    path.write_text(text.replace('time_unit : "1ns"', 'time_unit : "1us"').replace("(1, pf)", "(10, ff)"))
    assert timing.liberty_units(path) == LibertyUnits(1e6, 10.0, 1.0)
    path.write_text(text.replace('time_unit : "1ns"', 'time_unit : "1xs"'))
    with pytest.raises(StaError, match="time_unit '1xs' is not understood"):
        timing.liberty_units(path)

    # a breakdown read with ps units puts the tables at 0.0113 ps
    log = fixture(f"{BUFFER_STAGE}.dmp_ceff_elmore.dcalc.log")
    with pytest.raises(StaError, match="tables were read at 0.0113 ps, not the 11.3 ps given"):
        timing.parse_dcalc(log, BUFFER_STAGE, "dmp_ceff_elmore", BUFFER, TRANSITIONS, LibertyUnits(1.0, 1.0, 1.0),
                           "fixture")


# report_dcalc

def test_breakdown_matches_the_report_read_by_hand():
    log = fixture(f"{BUFFER_STAGE}.dmp_ceff_elmore.dcalc.log")
    arcs = timing.parse_dcalc(log, BUFFER_STAGE, "dmp_ceff_elmore", BUFFER, TRANSITIONS, OURS, "fixture")
    assert len(arcs) == 4
    rise = [arc for arc in arcs if (arc.transition_ps, arc.edge) == (11.3, "rise")][0]
    assert (rise.when, rise.input_edge) == ("", "rise")
    assert (rise.pi_c2_ff, rise.pi_rpi_kohm, rise.pi_c1_ff, rise.ceff_ff) == \
        pytest.approx((14.817, 0.449368, 74.062, 66.093), rel=1e-9)
    assert (rise.table_delay_ps, rise.delay_ps, rise.table_slew_ps, rise.slew_ps, rise.driver_slew_ps) == \
        pytest.approx((110.396, 110.396, 94.212, 94.212, 122.570938), rel=1e-9)
    assert (rise.table_transition_ps, rise.load_ff) == pytest.approx((11.3, 66.093), rel=1e-9)


@pytest.mark.parametrize("old, new, message", [
    ("PVT scale factor = 1.000000", "PVT scale = 1.000000", "unparsed breakdown line 'PVT scale = 1.000000'"),
    ("Delay = 0.110396", "Delay = 0.11O396", "'0.11O396' is not a number"),
    ("Slew = 0.094212", "", "no Delay or no Slew line"),
    ("osric arcset 0 positive_unate", "", "no arc set of the driver"),
    ("osric transition 1", "", r"no report|2 arc sets reported, 1 listed"),
])
def test_broken_breakdown_fails(old, new, message):
    log = fixture(f"{BUFFER_STAGE}.dmp_ceff_elmore.dcalc.log")
    assert old in log
    with pytest.raises(StaError, match=message):
        timing.parse_dcalc(log.replace(old, new, 1), BUFFER_STAGE, "dmp_ceff_elmore", BUFFER, TRANSITIONS, OURS,
                           "fixture")


def test_report_dcalc_crash_under_ccs_ceff_is_a_note(tmp_path):
    stage_files(tmp_path, "met1_1mm", BUFFER, BUFFER_STAGE)
    dcalc = timing.dcalc_stage(BUFFER_STAGE, BUFFER, LIBERTY, "ccs_ceff", TRANSITIONS, tmp_path / "dcalc",
                               source=tmp_path)
    assert dcalc.failed and dcalc.failure.status == 139
    assert dcalc.note == dcalc.summary(11.3, "rise") == "report_dcalc exited 139 under ccs_ceff"


def test_unit_calculator_gives_one_ps(tmp_path):
    tree = stage_files(tmp_path, "met1_1mm", BUFFER, BUFFER_STAGE)
    check = timing.check_stage(BUFFER_STAGE, tree, BUFFER, LIBERTY, "unit", TRANSITIONS, tmp_path / "checks",
                               source=tmp_path)
    dcalc = timing.dcalc_stage(BUFFER_STAGE, BUFFER, LIBERTY, "unit", TRANSITIONS, tmp_path / "dcalc",
                               source=tmp_path)
    for edge in timing.EDGES:
        assert check.sink(130.0, edge, "sink1").cell_delay_ps == dcalc.breakdown(130.0, edge).delay_ps == 1.0
        assert dcalc.breakdown(130.0, edge).table_delay_ps is None


def test_prima_order_follows_the_calculator(tmp_path):
    tree = stage_files(tmp_path, "met1_1mm", BUFFER, BUFFER_STAGE)
    check = timing.check_stage(BUFFER_STAGE, tree, BUFFER, LIBERTY, "prima", TRANSITIONS, tmp_path / "checks",
                               source=tmp_path, prima_order=2)
    assert not check.failed
    script = (tmp_path / "checks" / "checks.tcl").read_text()
    assert script.index("set_delay_calculator prima") < script.index("sta::set_prima_reduce_order 2")
    with pytest.raises(StaError, match="a PRIMA order is given to dmp_ceff_elmore"):
        timing.check_stage(BUFFER_STAGE, tree, BUFFER, LIBERTY, "dmp_ceff_elmore", TRANSITIONS, tmp_path / "other",
                           source=tmp_path, prima_order=2)


@pytest.mark.parametrize("calculator, transitions, message", [
    ("nocalc", TRANSITIONS, "sta has no delay calculator 'nocalc'"),
    ("dmp_ceff_elmore", (), "no input transition"),
    ("dmp_ceff_elmore", (11.3, 0.0), r"input transition 0.0 ps is not a positive number"),
    ("dmp_ceff_elmore", (11.3, 11.3), "given twice"),
])
def test_bad_stage_arguments_fail(tmp_path, calculator, transitions, message):
    tree = stage_files(tmp_path, "met1_1mm", BUFFER, BUFFER_STAGE)
    with pytest.raises(StaError, match=message):
        timing.check_stage(BUFFER_STAGE, tree, BUFFER, LIBERTY, calculator, transitions, tmp_path / "checks",
                           source=tmp_path)
    with pytest.raises(StaError, match=r"o2bb2ai_2__met1_1mm\.v is missing"):
        timing.check_stage("o2bb2ai_2__met1_1mm", tree, O2BB2AI, LIBERTY, "dmp_ceff_elmore", TRANSITIONS,
                           tmp_path / "checks", source=tmp_path)


# sta's exit

def fake_sta(folder, monkeypatch, body):
    folder.mkdir()
    script = folder / "sta"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(0o755)
    monkeypatch.setenv("PATH", str(folder))
    monkeypatch.setattr(timing, "_calculators", ("dmp_ceff_elmore",))


@pytest.mark.parametrize("body, status, line", [
    ("echo 'osric calculator dmp_ceff_elmore'\necho 'Error: 1570 checks.tcl line 24, no pin receiver_sink9/A.'\n"
     "echo 'Error: checks.tcl, 25 invalid command name \"report_chekcs\"'\nexit 1\n", 1,
     'Error: checks.tcl, 25 invalid command name "report_chekcs"'),
    ("echo 'osric calculator dmp_ceff_elmore'\nkill -SEGV $$\n", 139, "killed by SIGSEGV"),
])
def test_sta_exit_is_the_calculators_failure(monkeypatch, tmp_path, body, status, line):
    tree = stage_files(tmp_path, "met1_1mm", BUFFER, BUFFER_STAGE)
    fake_sta(tmp_path / "bin", monkeypatch, body)
    check = timing.check_stage(BUFFER_STAGE, tree, BUFFER, LIBERTY, "dmp_ceff_elmore", TRANSITIONS,
                               tmp_path / "checks", source=tmp_path)
    assert check.failed and check.failure == Failure(status, line) and check.timings == {}
    assert check.message == f"sta exited {status} under dmp_ceff_elmore: {line}"
    with pytest.raises(StaError, match="so it has no numbers"):
        check.numbers("rise")


def test_sta_exit_before_the_calculator_is_set_fails(monkeypatch, tmp_path):
    tree = stage_files(tmp_path, "met1_1mm", BUFFER, BUFFER_STAGE)
    fake_sta(tmp_path / "bin", monkeypatch, "echo 'Error: buf_8__met1_1mm.spef line 3, syntax error'\nexit 1\n")
    with pytest.raises(StaError, match="sta exited 1 before dmp_ceff_elmore was set: Error: buf_8__met1_1mm.spef"):
        timing.check_stage(BUFFER_STAGE, tree, BUFFER, LIBERTY, "dmp_ceff_elmore", TRANSITIONS, tmp_path / "checks",
                           source=tmp_path)


def test_hanging_sta_fails(monkeypatch, tmp_path):
    tree = stage_files(tmp_path, "met1_1mm", BUFFER, BUFFER_STAGE)
    fake_sta(tmp_path / "bin", monkeypatch, f"exec {shutil.which('sleep')} 5\n")
    monkeypatch.setattr(timing, "STA_TIMEOUT_S", 0.2)
    with pytest.raises(StaError, match=r"did not finish .*checks\.tcl within 0.2 s"):
        timing.check_stage(BUFFER_STAGE, tree, BUFFER, LIBERTY, "dmp_ceff_elmore", TRANSITIONS, tmp_path / "checks",
                           source=tmp_path)


# delay calculators

def test_delay_calculators_are_read_from_sta(monkeypatch, tmp_path):
    monkeypatch.setattr(timing, "_calculators", None)
    names = timing.delay_calculators()
    assert "dmp_ceff_elmore" in names and "prima" in names

    # asked once per process
    monkeypatch.setenv("PATH", str(tmp_path))
    assert timing.delay_calculators() is names


@pytest.mark.parametrize("text, message", [
    ("osric calculators\n", "lists no delay calculator"),
    ("osric calculators   \n", "lists no delay calculator"),
    ("osric calculators dmp_ceff_elmore {prima}\n", "garbled list"),
    ("osric calculators unit unit\n", "garbled list"),
    ("", "0 lines of delay calculators"),
])
def test_bad_calculator_list_fails(text, message):
    with pytest.raises(StaError, match=message):
        timing.parse_calculators(text, "sta::delay_calc_names")
    assert timing.parse_calculators("osric calculators arnoldi dmp_ceff_elmore unit\n", "x") == \
        ("arnoldi", "dmp_ceff_elmore", "unit")


def test_empty_answer_from_sta_fails(monkeypatch, tmp_path):
    fake_sta(tmp_path / "bin", monkeypatch, "echo 'osric calculators '\n")
    monkeypatch.setattr(timing, "_calculators", None)
    with pytest.raises(StaError, match="sta::delay_calc_names: sta lists no delay calculator"):
        timing.delay_calculators()
