"""The characteriser's own decisions: timing sense and a grid that does not settle."""

import pytest

from osric.cells import characterise
from osric.cells.characterise import CharacteriseError, timing_sense
from osric.cells.model import Cell

BUFFER = {(0,): 0, (1,): 1}
INVERTER = {(0,): 1, (1,): 0}
# Y = !(A & B) | C is negative in A and B and positive in C
AOI = {(a, b, c): int(not (a and b) or c) for a in (0, 1) for b in (0, 1) for c in (0, 1)}
# Y = S ? B : A moves both ways with S
MUX = {(a, b, s): (b if s else a) for a in (0, 1) for b in (0, 1) for s in (0, 1)}


@pytest.mark.parametrize("truth, pin, inputs, sense", [
    (BUFFER, "A", ["A"], "positive_unate"),
    (INVERTER, "A", ["A"], "negative_unate"),
    (AOI, "A", ["A", "B", "C"], "negative_unate"),
    (AOI, "C", ["A", "B", "C"], "positive_unate"),
    (MUX, "S", ["A", "B", "S"], "non_unate"),
])
def test_timing_sense_from_the_truth_table(truth, pin, inputs, sense):
    assert timing_sense(truth, pin, inputs) == sense


def test_pin_that_never_moves_the_output_has_no_arc():
    truth = {(a, b): a for a in (0, 1) for b in (0, 1)}
    with pytest.raises(CharacteriseError, match="pin B never moves the output"):
        timing_sense(truth, "B", ["A", "B"])


@pytest.mark.parametrize("worst, passes", [(1.0, True), (1.001, False)])
def test_grid_that_misses_between_points_stops_the_library(monkeypatch, tmp_path, worst, passes):
    # the refinement's last round at the bound passes, and a hair over it stops with the cell named
    cell = Cell(name="sg13g2_inv_1", area=1.0, inputs=[], output="Y", function="!A")
    monkeypatch.setattr(characterise.kitcells, "copy_cell", lambda kit, name, build_root: None)
    monkeypatch.setattr(characterise.measure, "prepare", lambda kit, name, build_root, copy: None)
    monkeypatch.setattr(characterise, "characterise_cell", lambda setup, largest, rounds: (cell, {"A": worst}))
    monkeypatch.setattr(characterise, "work_line", lambda setup, seconds: "")
    written = []
    monkeypatch.setattr("osric.liberty.write_library", lambda *arguments: written.append(arguments))
    if passes:
        characterise.run_library("sg13g2", build_root=tmp_path, cells=["sg13g2_inv_1"])
        assert written and written[0][2] == [cell]
    else:
        with pytest.raises(CharacteriseError, match=r"sg13g2 sg13g2_inv_1: arc A still misses .* by 1.001 times"):
            characterise.run_library("sg13g2", build_root=tmp_path, cells=["sg13g2_inv_1"])
        assert not written


# work side by side

@pytest.mark.parametrize("count, jobs, sessions", [(1, 2, 1), (5, 2, 2), (64, 2, 2), (65, 2, 3), (96, 2, 3), (97, 2, 4),
                                                  (3, 8, 3)])
def test_points_are_split_into_sessions(monkeypatch, count, jobs, sessions):
    # at least one session a worker, at most SESSION_POINTS points a session, never an empty one
    monkeypatch.setattr(characterise.measure, "jobs", lambda: jobs)
    calls = []

    def simulate(points):
        calls.append(list(points))
        return {point: point[0] * 10 for point in points}

    points = [(float(index), 1.0) for index in range(count)]
    assert characterise.side_by_side(simulate, points) == {point: point[0] * 10 for point in points}
    assert len(calls) == sessions
    assert all(0 < len(call) <= characterise.SESSION_POINTS for call in calls)
    assert sorted(point for call in calls for point in call) == points


def test_every_copy_is_written_before_any_cell_runs(monkeypatch, tmp_path):
    events = []
    cell = Cell(name="sg13g2_inv_1", area=1.0, inputs=[], output="Y", function="!A")
    monkeypatch.setattr(characterise.kitcells, "copy_cell", lambda kit, name, build_root: events.append(("copy", name)))
    monkeypatch.setattr(characterise.measure, "prepare", lambda kit, name, build_root, copy: name)
    monkeypatch.setattr(characterise, "characterise_cell",
                        lambda setup, largest, rounds: events.append(("run", setup)) or (cell, {"A": 0.5}))
    monkeypatch.setattr(characterise, "work_line", lambda setup, seconds: "")
    monkeypatch.setattr("osric.liberty.write_library", lambda *arguments: None)
    characterise.run_libraries(["sg13g2"], build_root=tmp_path)
    copies = [name for kind, name in events if kind == "copy"]
    assert sorted(copies) == sorted(characterise.kitcells.CELLS["sg13g2"])
    assert events.index(("run", copies[0])) >= len(copies)
    assert all(kind == "copy" for kind, _ in events[:len(copies)])


# cells left out of the written library

LEFT_OUT = "sky130hd:liberty:sky130_fd_sc_hd__mux2i_4/tt_025C_1v80/present   its median misses the kit's tables\n"


def pending_file(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text("# rows\n" + text)
    return path


def fake_library_run(monkeypatch):
    ran = []
    monkeypatch.setattr(characterise.kitcells, "copy_cell", lambda kit, name, build_root: None)
    monkeypatch.setattr(characterise.measure, "prepare", lambda kit, name, build_root, copy: name)
    monkeypatch.setattr(characterise, "characterise_cell", lambda setup, largest, rounds: ran.append(setup) or (
        Cell(name=setup, area=1.0, inputs=[], output="Y", function="!A"), {"A": 0.5}))
    monkeypatch.setattr(characterise, "work_line", lambda setup, seconds: "")
    monkeypatch.setattr("osric.liberty.write_library", lambda *arguments: None)
    return ran


def test_listed_cell_is_left_out_of_the_library(monkeypatch, tmp_path, capsys):
    ran = fake_library_run(monkeypatch)
    pending = pending_file(tmp_path, LEFT_OUT)
    characterise.run_libraries(["sky130hd"], build_root=tmp_path, pending=pending)
    assert sorted(ran) == sorted(set(characterise.kitcells.CELLS["sky130hd"]) - {"sky130_fd_sc_hd__mux2i_4"})
    assert f"sky130_fd_sc_hd__mux2i_4 is left out; {pending}:2 lists it" in capsys.readouterr().err

    # named on the command line, it runs, to measure it again
    ran.clear()
    characterise.run_libraries(["sky130hd"], build_root=tmp_path, pending=pending,
                               cells={"sky130hd": ["sky130_fd_sc_hd__mux2i_4"]})
    assert ran == ["sky130_fd_sc_hd__mux2i_4"]


@pytest.mark.parametrize("row", [
    "sky130hd:liberty:sky130_fd_sc_hd__mux2i_4/ss_100C_1v60/present   another corner\n",
    "sg13g2:liberty:sky130_fd_sc_hd__mux2i_4/tt_025C_1v80/present   another configuration\n",
    "sky130hd:arcs:sky130_fd_sc_hd__mux2i_4/tt_025C_1v80/present   another check\n",
    "osric:miss:sky130hd/met1_1mm/oblique   a wire\n",
])
def test_other_rows_leave_every_cell_in(tmp_path, row):
    assert characterise.kitcells.written_cells("sky130hd", pending=pending_file(tmp_path, row)) == \
        characterise.kitcells.CELLS["sky130hd"]


def test_left_out_cell_that_is_not_ours_is_refused(tmp_path):
    pending = pending_file(tmp_path, "sky130hd:liberty:sky130_fd_sc_hd__inv_1/tt_025C_1v80/present   not ours\n")
    with pytest.raises(characterise.kitcells.CellError, match="leaves out sky130_fd_sc_hd__inv_1, which sky130hd"):
        characterise.kitcells.written_cells("sky130hd", pending=pending)


@pytest.mark.parametrize("text", [None, "sky130hd:liberty\n"], ids=["missing", "garbled"])
def test_missing_or_garbled_pending_list_fails(tmp_path, text):
    pending = tmp_path / "pending" if text is None else pending_file(tmp_path, text)
    with pytest.raises(characterise.kitcells.CellError, match="left out of sky130hd's library are not known"):
        characterise.kitcells.written_cells("sky130hd", pending=pending)


# side states (DR20)

# Y = !((A1 & A2) | B1), as sg13g2_a21oi_1
A21OI = {(a1, a2, b1): int(not ((a1 and a2) or b1)) for a1 in (0, 1) for a2 in (0, 1) for b1 in (0, 1)}
# Y = !(S ? A1 : A0), as sky130_fd_sc_hd__mux2i_4
MUX2I = {(a0, a1, s): int(not (a1 if s else a0)) for a0 in (0, 1) for a1 in (0, 1) for s in (0, 1)}
# a three-state buffer: Y = A while E, floating otherwise
TRISTATE = {(0, 0): "z", (1, 0): "z", (0, 1): 0, (1, 1): 1}


def levels(states):
    return [(state.side_levels, state.sense) for state in states]


def test_side_states_of_an_and_or_invert():
    inputs = ["A1", "A2", "B1"]
    assert levels(characterise.side_states(A21OI, "A1", inputs)) == [({"A2": 1, "B1": 0}, "negative_unate")]
    assert levels(characterise.side_states(A21OI, "B1", inputs)) == [
        ({"A1": 0, "A2": 0}, "negative_unate"), ({"A1": 0, "A2": 1}, "negative_unate"),
        ({"A1": 1, "A2": 0}, "negative_unate")]
    assert [state.when for state in characterise.side_states(A21OI, "B1", inputs)] == ["!A1&!A2", "!A1&A2", "A1&!A2"]


def test_side_states_of_a_select_pin_have_both_senses():
    states = characterise.side_states(MUX2I, "S", ["A0", "A1", "S"])
    assert levels(states) == [({"A0": 0, "A1": 1}, "negative_unate"), ({"A0": 1, "A1": 0}, "positive_unate")]
    assert timing_sense(MUX2I, "S", ["A0", "A1", "S"]) == "non_unate"
    assert timing_sense(MUX2I, "A0", ["A0", "A1", "S"]) == "negative_unate"


def test_floating_output_is_no_side_state():
    # the enable moves the output between a level and z only, which is no edge of a combinational arc
    assert levels(characterise.side_states(TRISTATE, "A", ["A", "E"])) == [({"E": 1}, "positive_unate")]
    with pytest.raises(CharacteriseError, match="pin E never moves the output"):
        characterise.side_states(TRISTATE, "E", ["A", "E"])


def test_one_input_has_one_state_and_no_when():
    (state,) = characterise.side_states(INVERTER, "A", ["A"])
    assert state.when == "" and state.side_levels == {} and state.text == "no side input"


def test_unknown_pin_is_refused():
    with pytest.raises(CharacteriseError, match="C is not an input; inputs are A, B"):
        characterise.side_states({(a, b): a for a in (0, 1) for b in (0, 1)}, "C", ["A", "B"])


def figures(rise, fall, rise_slew=100.0, fall_slew=80.0, rise_energy=1.0, fall_energy=2.0):
    return {"cell_rise": rise, "cell_fall": fall, "rise_transition": rise_slew, "fall_transition": fall_slew,
            "rise_energy": rise_energy, "fall_energy": fall_energy}


# the screen of a first grid from 5 ps to 1000 ps and from 0.5 fF to 200 fF: its corners, then its middle
POINTS = ((5.0, 0.5), (5.0, 200.0), (1000.0, 0.5), (1000.0, 200.0), (103.2, 15.34))


def screen(rise, fall, rise_slew=100.0, fall_slew=80.0):
    """One state's figures at POINTS. A list gives a figure point by point, a number the same
    figure at every point."""

    def at(value, index):
        return value[index] if isinstance(value, list) else value

    return {point: figures(at(rise, index), at(fall, index), at(rise_slew, index), at(fall_slew, index))
            for index, point in enumerate(POINTS)}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_state_of_each_edge_at_most_points_in_both_orders(order):
    # the first state is the slower rising and the second the slower falling at four points. Each
    # is the slower of its other edge at one corner only, by enough to have the larger sum there.
    states = [screen([100.1, 100.1, 100.0, 100.1, 100.1], [50.0, 50.0, 50.0, 51.2, 50.0]),
              screen([100.0, 100.0, 102.4, 100.0, 100.0], [50.1, 50.1, 50.1, 50.0, 50.1])]
    states = [states[index] for index in order]
    assert not characterise.states_differ(states)
    assert characterise.slowest_states(states) == {"rise": order.index(0), "fall": order.index(1)}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_state_slowest_at_one_corner_only_does_not_run(order):
    # A0 of a mux has two side states, here within 2.5%, and the second is the slower of each edge
    # only at one corner
    states = characterise.side_states(MUX2I, "A0", ["A0", "A1", "S"])
    screened = [screen([101.0, 101.0, 100.0, 101.0, 101.0], [50.5, 50.5, 50.5, 50.5, 50.5]),
                screen([100.0, 100.0, 102.0, 100.0, 100.0], [50.0, 50.0, 50.0, 50.0, 51.0])]
    screened = [screened[index] for index in order]
    (group,) = characterise.sense_groups(states, screened)
    assert not group.split and group.run == [order.index(0)]


@pytest.mark.parametrize("order", [(0, 1, 2), (1, 0, 2), (2, 1, 0)])
def test_tie_of_points_goes_to_the_larger_sum_of_delays(order):
    # the first two states are each the slowest rising at two points and the third at one
    states = [screen([101.0, 101.0, 100.0, 100.0, 100.0], 50.0), screen([100.0, 100.0, 101.5, 101.5, 100.0], 50.0),
              screen([100.0, 100.0, 100.0, 100.0, 100.5], 50.0)]
    states = [states[index] for index in order]
    assert characterise.slowest_states(states) == {"rise": order.index(1), "fall": 0}


@pytest.mark.parametrize("order", [(0, 1, 2), (1, 0, 2), (2, 1, 0)])
def test_tie_of_points_and_sums_goes_to_the_first_state(order):
    # as above, but the first two states have the same sum, 502 ps
    states = [screen([101.0, 101.0, 100.0, 100.0, 100.0], 50.0), screen([100.0, 100.0, 101.0, 101.0, 100.0], 50.0),
              screen([100.0, 100.0, 100.0, 100.0, 100.5], 50.0)]
    states = [states[index] for index in order]
    assert characterise.slowest_states(states)["rise"] == min(order.index(0), order.index(1))


def test_equal_delays_take_the_first_state():
    assert characterise.slowest_states([screen(100.0, 50.0), screen(100.0, 50.0)]) == {"rise": 0, "fall": 0}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_each_figure_is_the_largest_of_its_own_in_both_orders(order):
    # one state is slower rising, the other slower falling, so a transition need not come from the
    # slowest state
    states = [figures(150.0, 90.0, 120.0, 75.0, 1.5, 2.5), figures(140.0, 95.0, 110.0, 70.0, 3.5, 4.5)]
    states = [states[index] for index in order]
    combined = characterise.largest_figures(states)
    assert combined == {"cell_rise": 150.0, "rise_transition": 120.0, "rise_energy": 3.5,
                        "cell_fall": 95.0, "fall_transition": 75.0, "fall_energy": 4.5}


@pytest.mark.parametrize("point", POINTS)
@pytest.mark.parametrize("name", ["cell_rise", "cell_fall", "rise_transition", "fall_transition"])
@pytest.mark.parametrize("faster, splits", [(0.9749, True), (0.9751, False)])
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_when_split_just_past_and_just_under_two_and_a_half_percent(point, name, faster, splits, order):
    # the two states differ at one point only, a corner or the middle
    slow = screen(200.0, 100.0)
    fast = screen(200.0, 100.0)
    fast[point][name] *= faster
    states = [[slow, fast][index] for index in order]
    assert characterise.states_differ(states) is splits


def fake_plan(monkeypatch, screened, largest):
    """plan_pin on A21OI's B1 with the states' largest loads and screens given, in state order. The
    least largest load must be 200 fF, so that the plan's screen is POINTS."""
    calls = []

    def max_load(setup, pin, sense, limit, side):
        return largest[list(map(dict, STATES_B1)).index(side)]

    def arc_points(setup, pin, sense, side, points):
        calls.append((tuple(sorted(side.items())), tuple(points)))
        return {point: screened[list(map(dict, STATES_B1)).index(side)][point] for point in points}

    monkeypatch.setattr(characterise.measure, "max_load", max_load)
    monkeypatch.setattr(characterise.measure, "arc_points", arc_points)
    setup = type("Setup", (), {"ports": type("Ports", (), {"inputs": ("A1", "A2", "B1")})})()
    return characterise.plan_pin(setup, A21OI, "B1", 1000.0), calls


STATES_B1 = [(("A1", 0), ("A2", 0)), (("A1", 0), ("A2", 1)), (("A1", 1), ("A2", 0))]


def test_plan_screens_every_state_once_at_five_grid_points(monkeypatch):
    screened = [screen(100.0, 50.0), screen(102.0, 49.5), screen(101.5, 50.5)]
    plan, calls = fake_plan(monkeypatch, screened, [300.0, 200.0, 400.0])
    # the first grid's loads reach the least of the states' largest loads
    assert plan.largest == 200.0 and plan.loads[-1] == 200.0

    # one session a state over the first grid's four corners and its middle
    assert plan.screen[:4] == ((5.0, 0.5), (5.0, 200.0), (1000.0, 0.5), (1000.0, 200.0))
    assert plan.screen[4] == (plan.transitions[4], plan.loads[4])
    assert sorted(side for side, _ in calls) == sorted(STATES_B1)
    assert all(points == plan.screen for _, points in calls)
    assert plan.screened == screened

    # within 2.5%: the grid runs the slowest state of each edge, here two of them
    assert not plan.groups[0].split and plan.run == [1, 2] and plan.sense == "negative_unate"


@pytest.mark.parametrize("slower, split, run", [(1.03, True, [0, 1, 2]), (1.02, False, [0])])
def test_plan_splits_states_that_differ_at_a_corner_only(monkeypatch, slower, split, run):
    # as A0 of sg13g2_mux2_1, the states agree at the middle and differ at the fastest ramp into the
    # lightest load
    screened = [screen(100.0, 50.0), screen(100.0, 50.0), screen([100.0 * slower, 100.0, 100.0, 100.0, 100.0], 50.0)]
    plan, _ = fake_plan(monkeypatch, screened, [300.0, 200.0, 400.0])
    assert plan.groups[0].split is split and plan.run == run


def test_plan_of_states_alike_runs_one(monkeypatch):
    screened = [screen(100.0, 50.0), screen(99.0, 49.5), screen(99.5, 49.0)]
    plan, _ = fake_plan(monkeypatch, screened, [200.0, 200.0, 200.0])
    assert not plan.groups[0].split and plan.run == [0]


# corners and middle of the hand grids below
HAND_SCREEN = ((5.0, 1.0), (5.0, 100.0), (1000.0, 1.0), (1000.0, 100.0), (100.0, 10.0))


def grid_arcs(monkeypatch, split):
    """_arc over a hand model of B1's three states: delays that differ by state and cross over."""

    def model(side, transition, load):
        offset = {STATES_B1[0]: 0.0, STATES_B1[1]: 30.0, STATES_B1[2]: 60.0}[tuple(sorted(side.items()))]
        # state 0 is the slowest rising at light loads, state 2 at heavy ones
        rise = 100.0 + transition * 0.5 + load * (1.0 + offset / 100.0) - offset / 3.0
        return figures(rise, 50.0 + offset / 10.0 + load * 0.2, 80.0 + load, 40.0 + load, 1.0 + offset, 2.0 + offset)

    monkeypatch.setattr(characterise.measure, "arc_points", lambda setup, pin, sense, side, points: {
        point: model(side, *point) for point in points})
    monkeypatch.setattr(characterise.measure, "jobs", lambda: 2)
    states = characterise.side_states(A21OI, "B1", ["A1", "A2", "B1"])
    plan = characterise.PinPlan(pin="B1", sense="negative_unate", states=states, largest=100.0,
                                transitions=[5.0, 100.0, 1000.0], loads=[1.0, 10.0, 100.0], screen=HAND_SCREEN,
                                screened=[], groups=[characterise.SenseGroup("negative_unate", [0, 1, 2], split,
                                                                             [0, 1, 2])])
    setup = type("Setup", (), {"cell": "hand_a21oi", "ports": type("Ports", (), {"output": "Y"})})()
    arcs, worst = characterise._arc(setup, plan, 1)
    return arcs, model


@pytest.mark.parametrize("split", [True, False])
def test_plain_group_holds_the_largest_figures_at_each_point(monkeypatch, capsys, split):
    arcs, model = grid_arcs(monkeypatch, split)
    line = capsys.readouterr().err
    assert "screened at 5 points of the first grid" in line
    assert ("differ by more than 2.5% at a screen point" in line) is split
    assert ("within 2.5%, the grid runs the slowest of each edge at most points (A1=0 A2=0, A1=0 A2=1, A1=1 A2=0)"
            in line) is not split
    plain = arcs[0]
    assert plain.when == "" and plain.timing_sense == "negative_unate"
    for i, transition in enumerate(plain.cell_rise.index_1):
        for j, load in enumerate(plain.cell_rise.index_2):
            states = [model(dict(side), transition, load) for side in STATES_B1]
            for name in ("cell_rise", "rise_transition", "rise_energy", "cell_fall", "fall_energy"):
                assert getattr(plain, name).values[i][j] == max(values[name] for values in states), name
    # the slowest rising state changes across the grid
    first, last = plain.cell_rise.values[0][0], plain.cell_rise.values[-1][-1]
    assert first == model({"A1": 0, "A2": 0}, 5.0, 1.0)["cell_rise"]
    assert last == model({"A1": 1, "A2": 0}, 1000.0, 100.0)["cell_rise"]
    if split:
        assert [arc.when for arc in arcs[1:]] == ["!A1&!A2", "!A1&A2", "A1&!A2"]
        assert arcs[2].cell_rise.values[1][1] == model({"A1": 0, "A2": 1}, 100.0, 10.0)["cell_rise"]
    else:
        assert len(arcs) == 1


def test_sense_groups_of_an_and_or_invert_and_a_select_pin():
    states = characterise.side_states(A21OI, "B1", ["A1", "A2", "B1"])
    screened = [screen(100.0, 50.0), screen(120.0, 50.0), screen(101.0, 50.0)]
    (group,) = characterise.sense_groups(states, screened)
    assert (group.sense, group.members, group.split, group.run) == ("negative_unate", [0, 1, 2], True, [0, 1, 2])

    # each sense of the select pin is a group of one state, never split
    states = characterise.side_states(MUX2I, "S", ["A0", "A1", "S"])
    groups = characterise.sense_groups(states, [screen(80.0, 180.0), screen(220.0, 200.0)])
    assert [(group.sense, group.members, group.split, group.run) for group in groups] == [
        ("negative_unate", [0], False, [0]), ("positive_unate", [1], False, [1])]


def test_select_pin_gets_a_group_of_each_sense(monkeypatch):
    # OpenSTA times both input edges of a non_unate group by one table, so the select pin has a
    # positive and a negative group, each with its own state's delays, and no non_unate group
    def model(side, transition, load):
        if side == {"A0": 0, "A1": 1}:          # S rising makes Y fall
            return figures(170.0 + load, 80.0 + load, 140.0, 55.0, 3.0, 4.0)
        return figures(220.0 + load, 205.0 + load, 138.0, 53.0, 5.0, 1.0)

    monkeypatch.setattr(characterise.measure, "arc_points", lambda setup, pin, sense, side, points: {
        point: model(side, *point) for point in points})
    monkeypatch.setattr(characterise.measure, "jobs", lambda: 2)
    states = characterise.side_states(MUX2I, "S", ["A0", "A1", "S"])
    groups = characterise.sense_groups(states, [{point: model(state.side_levels, *point) for point in HAND_SCREEN}
                                            for state in states])
    plan = characterise.PinPlan(pin="S", sense="non_unate", states=states, largest=100.0,
                                transitions=[5.0, 100.0, 1000.0], loads=[1.0, 10.0, 100.0], screen=HAND_SCREEN,
                                screened=[], groups=groups)
    setup = type("Setup", (), {"cell": "hand_mux2i", "ports": type("Ports", (), {"output": "Y"})})()
    arcs, _ = characterise._arc(setup, plan, 1)
    assert [(arc.timing_sense, arc.when) for arc in arcs] == [("negative_unate", ""), ("positive_unate", "")]
    negative, positive = arcs
    assert negative.cell_fall.values[0][2] == 80.0 + 100.0 and positive.cell_fall.values[0][2] == 205.0 + 100.0
    assert negative.cell_rise.values[1][0] == 170.0 + 1.0 and positive.cell_rise.values[1][0] == 220.0 + 1.0
    # one internal_power for the pin: both groups carry the larger energy of the two states
    for arc in arcs:
        assert arc.rise_energy.values[0][0] == 5.0 and arc.fall_energy.values[0][0] == 4.0
