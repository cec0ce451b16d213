"""Driver cells: kit copies, decks, and what ngspice measures on them."""

import concurrent.futures
import re
from pathlib import Path

import pytest

from osric import kits
from osric.benches import steps
from osric.cells import characterise, decks, kitcells, measure
from osric.liberty import library_header
from osric.spice.run import SpiceError

CASES = Path(__file__).parent / "cases" / "cells"
INVERTERS = {"sky130hd": "sky130_fd_sc_hd__inv_2", "sg13g2": "sg13g2_inv_1"}
FUNCTIONS = {"sky130_fd_sc_hd__buf_8": "A", "sky130_fd_sc_hd__inv_2": "!A", "sky130_fd_sc_hd__nand2_1": "!A | !B",
             "sky130_fd_sc_hd__mux2i_4": "(!A0&!S) | (!A1&S)",
             "sky130_fd_sc_hd__o2bb2ai_2": "(!B1&!B2) | (A1_N&A2_N)",
             "sg13g2_buf_8": "A", "sg13g2_inv_1": "!A", "sg13g2_nand2_1": "!A | !B",
             "sg13g2_a21oi_1": "(!A1&!B1) | (!A2&!B1)"}
INPUTS = {"sky130_fd_sc_hd__nand2_1": ("A", "B"), "sky130_fd_sc_hd__mux2i_4": ("A0", "A1", "S"),
          "sky130_fd_sc_hd__o2bb2ai_2": ("A1_N", "A2_N", "B1", "B2"), "sg13g2_nand2_1": ("A", "B"),
          "sg13g2_a21oi_1": ("A1", "A2", "B1")}
POINT = (50.0, 5.0)
A21OI_STATE = {"A1": 1, "A2": 0}
STEP_TOLERANCE = 5e-3
SENSE_TOLERANCE = 1e-2


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    return tmp_path_factory.mktemp("cells")


@pytest.fixture(scope="module")
def setups(build):
    return {cell: measure.prepare(kit, cell, build) for kit, cells in kitcells.CELLS.items() for cell in cells}


@pytest.fixture(scope="module")
def runs(setups):
    """Every session the tests read, three at a time.

    A sky130 logic session takes about 0.3 s with the files of the tt section in the deck, against
    9 s when the deck read its models through the .lib line.
    """
    inverter = setups["sg13g2_inv_1"]
    jobs = {("function", cell): (measure.function, setup) for cell, setup in setups.items()}
    jobs.update({("truth", cell): (measure.truth_table, setups[cell])
                 for cell in ("sg13g2_a21oi_1", "sky130_fd_sc_hd__mux2i_4")})
    jobs[("arc", "sg13g2_a21oi_1")] = (measure.arc_raw, setups["sg13g2_a21oi_1"], "B1", "negative_unate",
                                       A21OI_STATE, [POINT])
    jobs[("arc", "sky130_fd_sc_hd__inv_2")] = (measure.arc_raw, setups["sky130_fd_sc_hd__inv_2"], "A",
                                               "negative_unate", {}, [POINT])
    jobs[("arc", "sg13g2_inv_1")] = (measure.arc_raw, inverter, "A", "negative_unate", {}, [POINT])
    jobs[("capacitance", "source")] = (measure.pin_capacitance, inverter, "A")
    jobs[("capacitance", "sense")] = (measure.pin_capacitance_by_sense_source, inverter, "A")
    with concurrent.futures.ThreadPoolExecutor(3) as pool:
        futures = {name: pool.submit(*job) for name, job in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


# copies and files

def test_copy_holds_the_subcircuit(setups):
    for cell, setup in setups.items():
        lines = setup.copy.read_text().splitlines()
        assert lines[1].split()[:2] == [".subckt", cell]
        assert lines[-1].lower() == ".ends"
        assert setup.ports.output in setup.ports.order and setup.ports.inputs == INPUTS.get(cell, ("A",))


def test_cell_absent_from_kit_is_refused(build):
    for kit in kitcells.CELLS:
        with pytest.raises(kitcells.CellError, match="cell nokit is not in"):
            kitcells.copy_cell(kit, "nokit", build)


def test_area_from_lef():
    assert kitcells.area("sky130hd", "sky130_fd_sc_hd__inv_2") == pytest.approx(1.38 * 2.72)
    assert kitcells.area("sg13g2", "sg13g2_inv_1") == pytest.approx(1.44 * 3.78)


def test_deck_files_cover_models_and_copy(setups, build):
    expected = {"sky130hd": ("models_fet.spice", "parameters_fet_tt.spice"),
                "sg13g2": ("sg13g2_moslv_mod.lib", "sg13g2_moslv_parm.lib", "psp103.osdi")}
    for kit, cell in INVERTERS.items():
        setup = setups[cell]
        files = kitcells.deck_files(decks.logic_deck(setup), setup.spiceinit, measure._run_folder(setup))
        names = {path.name for path in files}
        assert set(expected[kit]) <= names
        assert setup.copy.resolve() in files


def test_changed_copy_changes_the_key(build):
    # DR19: the deck names the copy by path, so its text stays the same
    setup = measure.prepare("sg13g2", "sg13g2_inv_1", build / "dr19")
    text = decks.logic_deck(setup)
    before = measure.point_key(setup, text)
    original = setup.copy.read_text()
    setup.copy.write_text(original.replace("l=130.00n", "l=135.00n", 1))
    assert decks.logic_deck(setup) == text
    assert measure.point_key(setup, text) != before


# logic

def test_function_of_each_cell(runs):
    assert set(FUNCTIONS) == {cell for cells in kitcells.CELLS.values() for cell in cells}
    for cell, function in FUNCTIONS.items():
        assert runs[("function", cell)] == function


def test_side_states_from_the_kits_cells(runs):
    # DC runs of the kit netlists: one state for A1 of the and-or-invert, three for B1, and the
    # mux's select moves the output both ways
    truth = runs[("truth", "sg13g2_a21oi_1")]
    inputs = ("A1", "A2", "B1")
    assert [state.side_levels for state in characterise.side_states(truth, "A1", inputs)] == [{"A2": 1, "B1": 0}]
    assert [state.when for state in characterise.side_states(truth, "B1", inputs)] == ["!A1&!A2", "!A1&A2", "A1&!A2"]
    truth = runs[("truth", "sky130_fd_sc_hd__mux2i_4")]
    states = characterise.side_states(truth, "S", ("A0", "A1", "S"))
    assert [(state.when, state.sense) for state in states] == [("!A0&A1", "negative_unate"),
                                                               ("A0&!A1", "positive_unate")]


# arcs

def test_step_against_ten_times_smaller(runs, setups):
    setup = setups["sg13g2_inv_1"]
    coarse = runs[("arc", "sg13g2_inv_1")][POINT]
    fixed = {POINT: (coarse["step_a"] / 10, coarse["step_b"] / 10, coarse["end_a"], coarse["end_b"])}
    fine = measure.arc_raw(setup, "A", "negative_unate", {}, [POINT], fixed=fixed, reltol=1e-5)[POINT]
    for name in ("delay_a", "slew_a", "delay_b", "slew_b"):
        assert coarse[name] == pytest.approx(fine[name], rel=STEP_TOLERANCE), name


def test_side_state_against_ten_times_smaller(runs, setups):
    setup = setups["sg13g2_a21oi_1"]
    coarse = runs[("arc", "sg13g2_a21oi_1")][POINT]
    fixed = {POINT: (coarse["step_a"] / 10, coarse["step_b"] / 10, coarse["end_a"], coarse["end_b"])}
    fine = measure.arc_raw(setup, "B1", "negative_unate", A21OI_STATE, [POINT], fixed=fixed, reltol=1e-5)[POINT]
    for name in ("delay_a", "slew_a", "delay_b", "slew_b"):
        assert coarse[name] == pytest.approx(fine[name], rel=STEP_TOLERANCE), name


@pytest.mark.parametrize("kit, cell, pin, side", [
    ("sg13g2", "sg13g2_a21oi_1", "B1", {"A1": 1, "A2": 0}),
    ("sky130hd", "sky130_fd_sc_hd__mux2i_4", "A1", {"A0": 1, "S": 1}),
])
def test_slow_ramp_into_the_lightest_load_against_ten_times_smaller(build, kit, cell, pin, side):
    # the output follows the input along the transfer curve, which bends near 50%; under ngspice's
    # default charge tolerance the error control never cut a step at 0.5 fF, and the delay came
    # out 1.00 ps (a21oi, 0.73%) and 0.79 ps (mux2i) late
    setup = measure.prepare(kit, cell, build / "slow")
    point = (library_header(kit, setup.corner).max_transition_ps, 0.5)
    ours = measure.arc_raw(setup, pin, "negative_unate", side, [point])[point]
    # the step check's own fine run
    fixed = {point: (ours["step_a"] / steps.FINE_STEPS, ours["step_b"] / steps.FINE_STEPS, ours["end_a"],
                     ours["end_b"])}
    fine = measure.arc_raw(setup, pin, "negative_unate", side, [point], fixed=fixed, reltol=steps.FINE_RELTOL,
                           chgtol=steps.FINE_CHGTOL, trtol=steps.FINE_TRTOL)[point]
    for name in ("delay_a", "slew_a", "delay_b", "slew_b"):
        assert steps.bound_ratio(ours[name] * 1e12, fine[name] * 1e12) <= 1, name


@pytest.mark.parametrize("cell", INVERTERS.values())
def test_point_against_the_old_fine_step_rule(runs, setups, cell):
    # the old rule: a step of 0.08 of the shorter of the input ramps and the output transitions,
    # over the probe's generous windows
    setup = setups[cell]
    ours = runs[("arc", cell)][POINT]
    point = decks.arc_point(setup.header, *POINT)
    step = 0.08 * min(point.ramp_a, point.ramp_b, ours["slew_a"], ours["slew_b"])
    fixed = {POINT: (step, step, point.end_a, point.end_b)}
    old = measure.arc_raw(setup, "A", "negative_unate", {}, [POINT], fixed=fixed)
    ours = measure.figures(setup, "negative_unate", point, ours)
    old = measure.figures(setup, "negative_unate", point, old[POINT])
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        assert ours[name] == pytest.approx(old[name], rel=5e-3), name
    switched = point.load * setup.vdd ** 2 * 1e15
    for name in ("rise_energy", "fall_energy"):
        assert steps.energy_ratio(ours[name], old[name], switched) <= 1, name


def test_energy_from_the_measured_charge(runs, setups):
    setup = setups["sky130_fd_sc_hd__inv_2"]
    values = runs[("arc", "sky130_fd_sc_hd__inv_2")][POINT]
    point = decks.arc_point(setup.header, *POINT)
    figures = measure.figures(setup, "negative_unate", point, values)
    vdd, load = 1.8, 5e-15

    # the output rises while the input falls, and VPWR and VPB both sit at vdd
    charge = -(values["charge_b_vpwr"] + values["charge_b_vpb"])
    leaking = -(values["current_b_vpwr"] + values["current_b_vpb"])
    # each edge runs on its own, its ramp from 10 ps, and its charge window opens one step before
    # the ramp or at 0
    window = values["end_b"] - max(0.0, 10e-12 - values["step_b"])
    assert charge > load * vdd
    assert figures["rise_energy"] == pytest.approx((vdd * (charge - leaking * window) - load * vdd ** 2) * 1e15, rel=1e-9)

    charge = -(values["charge_a_vpwr"] + values["charge_a_vpb"])
    leaking = -(values["current_a_vpwr"] + values["current_a_vpb"])
    window = values["end_a"] - max(0.0, 10e-12 - values["step_a"])
    assert figures["fall_energy"] == pytest.approx(vdd * (charge - leaking * window) * 1e15, rel=1e-9)
    assert figures["cell_rise"] == pytest.approx(values["delay_b"] * 1e12)


def test_capacitance_against_sense_source(runs):
    source, sense = runs[("capacitance", "source")], runs[("capacitance", "sense")]
    assert source[0] > 0 and source[1] > 0
    assert source == pytest.approx(sense, rel=SENSE_TOLERANCE)


# failures

def test_output_that_never_moves_names_cell_pin_point_and_measure(build):
    setup = measure.prepare("sg13g2", "sg13g2_inv_1", build / "broken")
    text = setup.copy.read_text()
    # the n device's gate on VSS: the output never falls, however long the probe's window grows
    setup.copy.write_text(text.replace("XN0 Y A VSS VSS", "XN0 Y VSS VSS VSS"))
    with pytest.raises(SpiceError) as error:
        measure.arc_points(setup, "A", "negative_unate", {}, [POINT])
    message = str(error.value)
    for part in ("sg13g2_inv_1", "A to Y", "transition 50 ps, load 5 fF", "fall_transition", "has not crossed"):
        assert part in message


def test_state_in_which_the_pin_cannot_move_the_output_fails(build):
    # with A1 and A2 high the output stays low whatever B1 does, so no edge is measured
    setup = measure.prepare("sg13g2", "sg13g2_a21oi_1", build / "stuck")
    with pytest.raises(SpiceError) as error:
        measure.arc_points(setup, "B1", "negative_unate", {"A1": 1, "A2": 1}, [POINT])
    message = str(error.value)
    for part in ("sg13g2_a21oi_1 B1 to Y (negative_unate, A1=1, A2=1", "transition 50 ps, load 5 fF",
                 "has not crossed"):
        assert part in message


def test_failed_measure_names_the_measure_and_its_figure():
    # a measure that ngspice fails in a log of our own, as a session past the window rule would give it
    line = ("meas tran p0_probe_slew_b trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1 failed!")
    places = {"p0": "transition 5 ps, load 34.6 fF"}
    with pytest.raises(SpiceError, match=re.escape("ngspice failed measure probe_slew_b (rise_transition) at "
                                                   "transition 5 ps, load 34.6 fF")):
        measure.parse_log(line + "\n", {"p0": ["slew_b"]}, "cell A to Y", places, {"probe_slew_b": "rise_transition"})


def test_cell_without_an_output_is_refused(build):
    setup = measure.prepare("sg13g2", "sg13g2_nand2_1", build / "no_output")
    lines = setup.copy.read_text().splitlines()
    lines[1] = " ".join(word for word in lines[1].split() if word != "Y")
    setup.copy.write_text("\n".join(lines) + "\n")
    with pytest.raises(kitcells.CellError, match="sg13g2_nand2_1: 2 inputs and 0 outputs"):
        kitcells.ports("sg13g2", "sg13g2_nand2_1", setup.copy)


def test_garbled_output_fails_clearly():
    places = {"p0": "transition 50 ps, load 5 fF"}
    names = ["step", "delay_a", "slew_a", "delay_b", "slew_b"]
    with pytest.raises(SpiceError, match="printed no measure slew_b at transition 50 ps"):
        measure.parse_log((CASES / "garbled.log").read_text(), {"p0": names}, "sg13g2_inv_1 A to Y", places)
    with pytest.raises(SpiceError, match="delay_a at transition 50 ps, load 5 fF is '4.1.3E-11'"):
        measure.parse_log("osric p0 delay_a 4.1.3E-11\n", {"p0": ["delay_a"]}, "sg13g2_inv_1 A to Y", places)


def test_garbled_header_fails_clearly():
    with pytest.raises(kits.KitError, match="slew_lower_threshold_pct_rise = 'twenty' is not a float"):
        kits.read_header(CASES / "garbled_header.lib")


# largest load of the grid

def fake_sweep(monkeypatch, slew_ps_of_load, other_edge=None, probe_factor=1.0):
    """max_load over stored probe slews and measured bracket slews, so that no ngspice runs; slews
    are in s as ngspice gives them, and the probes read probe_factor times the measured ones."""
    loads = [measure.FIRST_MAX_LOAD_FF * 2 ** k for k in range(measure.MAX_LOAD_DOUBLINGS + 1)]
    other_edge = other_edge or slew_ps_of_load
    measured = []

    class Store:
        def get(self, key, names):
            stored = {f"{load!r} slew_a": probe_factor * slew_ps_of_load(load) * 1e-12 for load in loads}
            stored.update({f"{load!r} slew_b": probe_factor * other_edge(load) * 1e-12 for load in loads})
            return stored

        def put(self, key, values):
            raise AssertionError("nothing is run, so nothing is stored")

    def fake_raw(setup, pin, sense, side_levels, points):
        measured.append([load for _, load in points])
        return {(x, y): {"slew_a": slew_ps_of_load(y) * 1e-12, "slew_b": other_edge(y) * 1e-12} for x, y in points}

    monkeypatch.setattr(measure, "_cache", lambda setup: Store())
    monkeypatch.setattr(measure, "arc_raw", fake_raw)
    return measured


def test_largest_load_by_hand(monkeypatch, setups):
    # 2 ps per fF reaches 1000 ps between 256 and 512 fF, at 500 fF exactly on a log-log line
    fake_sweep(monkeypatch, lambda load: 2.0 * load)
    found = measure.max_load(setups["sg13g2_inv_1"], "A", "negative_unate", 1000.0)
    assert found == pytest.approx(500.0, rel=1e-9)


@pytest.mark.parametrize("factor, message", [(1.001, "already at 0.5 fF"), (0.999, None)])
def test_largest_load_just_past_the_first_load(monkeypatch, setups, factor, message):
    # the first load's transition a hair over and under the maximum
    fake_sweep(monkeypatch, lambda load: 1000.0 * factor * (load / measure.FIRST_MAX_LOAD_FF))
    setup = setups["sg13g2_inv_1"]
    if message:
        with pytest.raises(SpiceError, match=message):
            measure.max_load(setup, "A", "negative_unate", 1000.0)
    else:
        assert measure.FIRST_MAX_LOAD_FF < measure.max_load(setup, "A", "negative_unate", 1000.0) < 1.0


def test_largest_load_never_reached(monkeypatch, setups):
    fake_sweep(monkeypatch, lambda load: 10.0)
    with pytest.raises(SpiceError, match="transition stays below 1000 ps"):
        measure.max_load(setups["sg13g2_inv_1"], "A", "negative_unate", 1000.0)


@pytest.mark.parametrize("probe_factor, brackets", [(0.75, [[256.0, 512.0], [128.0, 256.0]]),
                                                   (2.5, [[64.0, 128.0], [128.0, 256.0]]),
                                                   (1.0, [[128.0, 256.0]])])
def test_bracket_moves_when_the_probes_were_off(monkeypatch, setups, probe_factor, brackets):
    # 5 ps per fF reaches 1000 ps at 200 fF; probes 25% short or 150% long put the first bracket
    # one load off, and the measured one moves back
    measured = fake_sweep(monkeypatch, lambda load: 5.0 * load, probe_factor=probe_factor)
    assert measure.max_load(setups["sg13g2_inv_1"], "A", "negative_unate", 1000.0) == pytest.approx(200.0)
    assert measured == brackets


@pytest.mark.parametrize("swap", [False, True])
def test_largest_load_follows_the_slower_edge(monkeypatch, setups, swap):
    edges = [lambda load: 2.0 * load, lambda load: 1.0 * load]
    fake_sweep(monkeypatch, *(edges[::-1] if swap else edges))
    assert measure.max_load(setups["sg13g2_inv_1"], "A", "negative_unate", 1000.0) == pytest.approx(500.0)


def test_kit_files_are_read_once_and_others_every_time(monkeypatch, tmp_path):
    # a kit's folder under PDK_ROOT is taken as it was first read; a build beside it is not
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(kitcells, "_kit_texts", {})
    monkeypatch.setattr(kitcells, "_kit_paths", {})
    folder = tmp_path / kits.kit("sg13g2").pdk / "models"
    folder.mkdir(parents=True)
    (tmp_path / "build").mkdir()
    kit_file, build_file, outside = folder / "a.lib", tmp_path / "build" / "b.sp", tmp_path.parent / "c.sp"
    for path in (kit_file, build_file, outside):
        path.write_text("first\n")
        assert kitcells.file_bytes(path) == b"first\n"
        path.write_text("second\n")
    assert kitcells.file_bytes(kit_file) == b"first\n"
    assert kitcells.file_bytes(build_file) == b"second\n"
    assert kitcells.file_bytes(outside) == b"second\n"
