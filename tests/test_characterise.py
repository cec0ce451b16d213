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


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_state_of_each_edge_in_both_orders(order):
    # one state is slower rising, the other slower falling
    states = [figures(150.0, 90.0, 120.0, 60.0, 1.5, 2.5), figures(140.0, 95.0, 110.0, 70.0, 3.5, 4.5)]
    states = [states[index] for index in order]
    chosen = characterise.slowest_states(states)
    assert chosen == {"rise": order.index(0), "fall": order.index(1)}
    # each figure is the largest of its own, so a transition need not come from the slowest state
    states[order.index(0)]["fall_transition"] = 75.0
    combined = characterise.largest_figures(states)
    assert combined == {"cell_rise": 150.0, "rise_transition": 120.0, "rise_energy": 3.5,
                        "cell_fall": 95.0, "fall_transition": 75.0, "fall_energy": 4.5}


def test_equal_delays_take_the_first_state():
    assert characterise.slowest_states([figures(100.0, 50.0), figures(100.0, 50.0)]) == {"rise": 0, "fall": 0}


@pytest.mark.parametrize("name", ["cell_rise", "cell_fall", "rise_transition", "fall_transition"])
@pytest.mark.parametrize("faster, splits", [(0.9499, True), (0.9501, False)])
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_when_split_just_past_and_just_under_five_percent(name, faster, splits, order):
    slow = figures(200.0, 100.0)
    fast = dict(slow, **{name: slow[name] * faster})
    states = [[slow, fast][index] for index in order]
    assert characterise.states_differ(states) is splits


def fake_plan(monkeypatch, screened, largest):
    """plan_pin on A21OI's B1 with the states' largest loads and screen figures given, in state order."""
    calls = []

    def max_load(setup, pin, sense, limit, side):
        return largest[list(map(dict, STATES_B1)).index(side)]

    def arc_points(setup, pin, sense, side, points):
        calls.append((tuple(sorted(side.items())), tuple(points)))
        return {points[0]: screened[list(map(dict, STATES_B1)).index(side)]}

    monkeypatch.setattr(characterise.measure, "max_load", max_load)
    monkeypatch.setattr(characterise.measure, "arc_points", arc_points)
    setup = type("Setup", (), {"ports": type("Ports", (), {"inputs": ("A1", "A2", "B1")})})()
    return characterise.plan_pin(setup, A21OI, "B1", 1000.0), calls


STATES_B1 = [(("A1", 0), ("A2", 0)), (("A1", 0), ("A2", 1)), (("A1", 1), ("A2", 0))]


def test_plan_screens_every_state_once_at_a_grid_point(monkeypatch):
    screened = [figures(100.0, 50.0), figures(104.0, 49.0), figures(103.0, 51.0)]
    plan, calls = fake_plan(monkeypatch, screened, [300.0, 200.0, 400.0])
    # the first grid's loads reach the least of the states' largest loads
    assert plan.largest == 200.0 and plan.loads[-1] == 200.0
    assert plan.screen[0] in plan.transitions and plan.screen[1] in plan.loads
    assert sorted(side for side, _ in calls) == sorted(STATES_B1)
    assert all(points == (plan.screen,) for _, points in calls)
    # within 5%: the grid runs the slowest state of each edge, here two of them
    assert not plan.groups[0].split and plan.run == [1, 2] and plan.sense == "negative_unate"


def test_plan_splits_states_that_differ(monkeypatch):
    screened = [figures(100.0, 50.0), figures(120.0, 50.0), figures(101.0, 50.0)]
    plan, _ = fake_plan(monkeypatch, screened, [300.0, 500.0, 400.0])
    assert plan.groups[0].split and plan.run == [0, 1, 2] and plan.largest == 300.0


def test_plan_of_states_alike_runs_one(monkeypatch):
    screened = [figures(100.0, 50.0), figures(99.0, 49.5), figures(99.5, 49.0)]
    plan, _ = fake_plan(monkeypatch, screened, [300.0, 300.0, 300.0])
    assert not plan.groups[0].split and plan.run == [0]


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
                                transitions=[5.0, 100.0, 1000.0], loads=[1.0, 10.0, 100.0], screen=(100.0, 10.0),
                                screened=[], groups=[characterise.SenseGroup("negative_unate", [0, 1, 2], split,
                                                                             [0, 1, 2])])
    setup = type("Setup", (), {"cell": "hand_a21oi", "ports": type("Ports", (), {"output": "Y"})})()
    arcs, worst = characterise._arc(setup, plan, 1)
    return arcs, model


@pytest.mark.parametrize("split", [True, False])
def test_plain_group_holds_the_largest_figures_at_each_point(monkeypatch, split):
    arcs, model = grid_arcs(monkeypatch, split)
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
    screened = [figures(100.0, 50.0), figures(120.0, 50.0), figures(101.0, 50.0)]
    (group,) = characterise.sense_groups(states, screened)
    assert (group.sense, group.members, group.split, group.run) == ("negative_unate", [0, 1, 2], True, [0, 1, 2])

    # each sense of the select pin is a group of one state, never split
    states = characterise.side_states(MUX2I, "S", ["A0", "A1", "S"])
    groups = characterise.sense_groups(states, [figures(80.0, 180.0), figures(220.0, 200.0)])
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
    groups = characterise.sense_groups(states, [model(state.side_levels, 100.0, 10.0) for state in states])
    plan = characterise.PinPlan(pin="S", sense="non_unate", states=states, largest=100.0,
                                transitions=[5.0, 100.0, 1000.0], loads=[1.0, 10.0, 100.0], screen=(100.0, 10.0),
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
