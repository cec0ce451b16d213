"""The step check's own rules, on hand-made figures; the runs themselves are in test_cells.py."""

import math

import pytest

from osric.benches import steps
from osric.cells.characterise import PinPlan, SenseGroup, SideState
from osric.benches.steps import StepError, bound_ratio, check_points, energy_ratio

INVERTING = SideState((), "negative_unate")


# bounds by hand

@pytest.mark.parametrize("value, fine, expected", [
    (100.5, 100.0, 1.0),        # 0.5% of 100 ps is 0.5 ps
    (100.502, 100.0, 1.004),
    (99.4975, 100.0, 1.005),
    (10.2, 10.0, 1.0),          # 0.5% of 10 ps is 0.05 ps, so the 0.2 ps floor holds
    (10.19, 10.0, 0.95),
    (-40.2, -40.0, 1.0),        # a negative delay takes its size
])
def test_bound_ratio_by_hand(value, fine, expected):
    assert bound_ratio(value, fine) == pytest.approx(expected, rel=1e-9)


def test_energy_ratio_by_hand():
    # 0.5% of (|-3| + 997) fJ is 5 fJ
    assert energy_ratio(2.0, -3.0, 997.0) == pytest.approx(1.0, rel=1e-12)
    assert energy_ratio(-8.05, -3.0, 997.0) == pytest.approx(1.01, rel=1e-12)
    # with no load the bound is 0.5% of the energy itself
    assert energy_ratio(10.05, 10.0, 0.0) == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("value, fine", [(math.nan, 1.0), (1.0, math.inf), (-math.inf, 2.0)])
def test_figure_that_is_not_a_number_fails(value, fine):
    with pytest.raises(StepError, match="not a finite number"):
        bound_ratio(value, fine)
    with pytest.raises(StepError, match="not a finite number"):
        energy_ratio(value, fine, 1.0)


def test_check_points_are_the_grid_corners_and_middle():
    points = check_points(1137.0, 1500.0)
    assert points[:4] == [(5.0, 0.5), (5.0, 1137.0), (1500.0, 0.5), (1500.0, 1137.0)]
    # geometric middles to four digits: sqrt(5 x 1500) and sqrt(0.5 x 1137)
    assert points[4] == (86.6, 23.84)


def test_every_state_that_the_grid_runs_is_checked(monkeypatch):
    # three states, of which the grid runs the first and the last
    states = [SideState((("B", 0), ("C", index)), "negative_unate") for index in range(3)]
    plan = PinPlan(pin="A", sense="negative_unate", states=states, largest=100.0, transitions=[], loads=[],
                   screen=(), screened=[], groups=[SenseGroup("negative_unate", [0, 1, 2], False, [0, 2])])
    monkeypatch.setattr(steps, "plan_pin", lambda setup, truth, pin, limit: plan)
    checked = []
    monkeypatch.setattr(steps, "check_arc", lambda setup, pin, state, largest, limit: checked.append(state) or state)
    result = steps.check_pin(None, {}, "A", 1500.0)
    assert sorted(checked, key=states.index) == [states[0], states[2]]
    assert result == [(states[0], states[0]), (states[2], states[2])]


@pytest.mark.parametrize("kit_name, limit", [("sky130hd", 1500.0), ("sg13g2", 2507.4)])
def test_grids_reach_the_headers_maximum_transition_in_ps(monkeypatch, tmp_path, kit_name, limit):
    # default_max_transition is 1.5 and 2.5074 in the kits' 1ns time unit
    fake_arcs(monkeypatch, {("cell_x", "A"): {(5.0, 0.5): point_figures(0.5, 0.5, 0.5)}}, kit_name)
    limits = []
    monkeypatch.setattr(steps, "check_pin",
                        lambda setup, truth, pin, limit: limits.append(limit) or [(INVERTING, {})])
    steps.run(kit_name, pending=pending(tmp_path))
    assert limits == [pytest.approx(limit, rel=1e-12)]


# the report and its verdict

def fake_arcs(monkeypatch, figures, kit_name="sg13g2"):
    """run() over hand-made figures per (cell, pin) instead of ngspice."""
    cells = sorted({cell for cell, _ in figures})
    monkeypatch.setattr(steps.kitcells, "CELLS", {kit_name: tuple(cells)})
    monkeypatch.setattr(steps.kitcells, "copy_cell", lambda kit, cell, build_root: None)

    class Setup:
        def __init__(self, cell):
            self.cell = cell
            self.ports = type("Ports", (), {"inputs": ("A",)})()

    monkeypatch.setattr(steps.measure, "prepare", lambda kit, cell, build_root, copy: Setup(cell))
    monkeypatch.setattr(steps.measure, "truth_table", lambda setup: {(0,): 0, (1,): 1})
    monkeypatch.setattr(steps, "check_pin", lambda setup, truth, pin, limit: [(INVERTING, figures[(setup.cell, pin)])])


def pending(folder, text=""):
    path = folder / "pending"
    path.write_text("# listed misses\n" + text)
    return path


def point_figures(delay, transition, energy, window=0.5):
    return {"step": {"delay": (delay, 0.1), "transition": (transition, 0.2), "energy": (energy, 0.3)},
            "window": {"delay": (window, 0.1), "transition": (window, 0.2), "energy": (window, 0.3)}}


@pytest.mark.parametrize("order", [0, 1])
def test_worst_point_of_each_cell_is_reported(monkeypatch, tmp_path, order):
    ratios = [point_figures(0.2, 0.9, 0.1), point_figures(0.7, 0.3, 0.4)]
    if order:
        ratios.reverse()
    points = dict(zip([(5.0, 0.5), (1500.0, 0.5)][::(-1 if order else 1)], ratios))
    fake_arcs(monkeypatch, {("cell_x", "A"): points})
    lines, passed = steps.run("sg13g2", pending=pending(tmp_path))
    assert passed
    values = {line.split(" = ")[0]: float(line.split(" = ")[1].split()[0]) for line in lines}
    assert values == {"cell_x_delay_step_ratio": 0.7, "cell_x_transition_step_ratio": 0.9,
                      "cell_x_energy_step_ratio": 0.4, "cell_x_delay_window_ratio": 0.5,
                      "cell_x_transition_window_ratio": 0.5, "cell_x_energy_window_ratio": 0.5}
    assert "at arc A, 5 ps, 0.5 fF" in next(line for line in lines if "transition_step" in line)


@pytest.mark.parametrize("check", ["step", "window"])
@pytest.mark.parametrize("kind", ["delay", "transition", "energy"])
@pytest.mark.parametrize("ratio, passes", [(1.0, True), (1.001, False)])
def test_any_figure_past_its_bound_fails(monkeypatch, tmp_path, check, kind, ratio, passes):
    figures = point_figures(0.5, 0.5, 0.5)
    figures[check][kind] = (ratio, 0.0)
    fake_arcs(monkeypatch, {("cell_x", "A"): {(5.0, 0.5): figures}})
    assert steps.run("sg13g2", pending=pending(tmp_path))[1] is passes


@pytest.mark.parametrize("check", ["step", "window"])
@pytest.mark.parametrize("kind", ["delay", "transition", "energy"])
@pytest.mark.parametrize("ratio, passes", [(1.001, True), (1.0, False)])
def test_listed_figure_passes_only_past_its_bound(monkeypatch, tmp_path, check, kind, ratio, passes):
    # a listed miss passes while it misses, and fails once within its bound, so that its row goes
    figures = point_figures(0.5, 0.5, 0.5)
    figures[check][kind] = (ratio, 0.0)
    fake_arcs(monkeypatch, {("cell_x", "A"): {(5.0, 0.5): figures}})
    path = pending(tmp_path, f"osric:steps:cell_x/{kind}_{check}  ratio 1.001: stack node creeps\n")
    lines, passed = steps.run("sg13g2", pending=path)
    assert passed is passes
    line = next(line for line in lines if line.startswith(f"cell_x_{kind}_{check}_ratio"))
    assert line.endswith("listed miss" if passes else "listed miss now within bound, remove its row")


def test_listing_of_one_figure_leaves_the_others_gated(monkeypatch, tmp_path):
    figures = point_figures(0.5, 1.5, 2.0)
    fake_arcs(monkeypatch, {("cell_x", "A"): {(5.0, 0.5): figures}})
    assert not steps.run("sg13g2", pending=pending(tmp_path, "osric:steps:cell_x/energy_step  ratio 2.0\n"))[1]
    both = "osric:steps:cell_x/energy_step  ratio 2.0\nosric:steps:cell_x/transition_step  ratio 1.5 step\n"
    assert steps.run("sg13g2", pending=pending(tmp_path, both))[1]


@pytest.mark.parametrize("row, message", [
    ("osric:steps:cell_x/slope_step  ratio 2", "is not osric:steps:CELL/KIND_CHECK"),
    ("osric:steps:cell_x/energy  ratio 2", "is not osric:steps:CELL/KIND_CHECK"),
    ("osric:steps:nokit/energy_step  ratio 2", "names cell nokit, which no kit characterises"),
    ("osric:steps:cell_x/energy_step  ratio 2\nosric:steps:cell_x/energy_step  ratio 3", "is listed twice"),
    ("osric:steps:cell_x/energy_step  creeps, ratio 2", "does not begin with its measured ratio"),
    ("osric:steps:cell_x/energy_step  ratio two", "does not begin with its measured ratio"),
])
def test_garbled_listing_fails(monkeypatch, tmp_path, row, message):
    fake_arcs(monkeypatch, {("cell_x", "A"): {(5.0, 0.5): point_figures(0.5, 0.5, 0.5)}})
    with pytest.raises(StepError, match=message):
        steps.run("sg13g2", pending=pending(tmp_path, row + "\n"))


@pytest.mark.parametrize("measured, passes", [(1.5749, True), (1.5751, False), (0.9, False)])
def test_listed_figure_may_not_grow_past_its_ratio(monkeypatch, tmp_path, measured, passes):
    # listed at 1.5, with 5% for another host: 1.575 is the last that passes
    figures = point_figures(0.5, 0.5, 0.5)
    figures["window"]["energy"] = (measured, 0.0)
    fake_arcs(monkeypatch, {("cell_x", "A"): {(5.0, 0.5): figures}})
    path = pending(tmp_path, "osric:steps:cell_x/energy_window  ratio 1.5: inner node creeps\n")
    assert steps.run("sg13g2", pending=path)[1] is passes


def test_missing_pending_list_fails(monkeypatch, tmp_path):
    fake_arcs(monkeypatch, {("cell_x", "A"): {(5.0, 0.5): point_figures(0.5, 0.5, 0.5)}})
    with pytest.raises(ValueError, match="no such file"):
        steps.run("sg13g2", pending=tmp_path / "absent")


# the check in ngspice

@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    return steps.measure.prepare("sg13g2", "sg13g2_inv_1", tmp_path_factory.mktemp("steps"))


@pytest.fixture(scope="module")
def largest(inverter):
    return steps.measure.max_load(inverter, "A", "negative_unate", 2507.0)


def worst(figures, check):
    return max(ratio for point in figures.values() for ratio, _ in point[check].values())


def test_inverter_passes_at_our_step_and_windows(inverter, largest):
    figures = steps.check_arc(inverter, "A", INVERTING, largest, 2507.0)
    assert worst(figures, "step") <= 1 and worst(figures, "window") <= 1


def test_strong_inverter_passes_at_our_step_and_windows(tmp_path):
    # the fine run at the characteriser's own chgtol and trtol, with reltol 1e-5, stopped on a step
    # too small at 5 ps and 0.5 fF in this cell, outside our lists
    strong = steps.measure.prepare("sg13g2", "sg13g2_inv_8", tmp_path)
    largest = steps.measure.max_load(strong, "A", "negative_unate", 2507.4)
    figures = steps.check_arc(strong, "A", INVERTING, largest, 2507.4)
    assert (5.0, 0.5) in figures
    assert worst(figures, "step") <= 1 and worst(figures, "window") <= 1


def test_coarse_step_fails_the_check(monkeypatch, inverter, largest):
    # a maximum step of half the output transition, with the rerun rule widened to match, under
    # ngspice's default tolerances, whose error control does not cut the steps at light loads
    monkeypatch.setattr(steps.decks, "CHGTOL", 1e-14)
    monkeypatch.setattr(steps.decks, "TRTOL", 7)
    monkeypatch.setattr(steps.decks, "PROBE_SHARE", 0.5)
    monkeypatch.setattr(steps.decks, "STEP_SHARE", 0.625)
    monkeypatch.setattr(steps.measure, "STEP_SHARE", 0.625)
    assert worst(steps.check_arc(inverter, "A", INVERTING, largest, 2507.0), "step") > 1


def test_short_windows_fail_the_check(monkeypatch, inverter, largest):
    # windows of two transitions past the crossing, and a settling rule widened to match
    monkeypatch.setattr(steps.decks, "SETTLE_SLEWS", 2)
    monkeypatch.setattr(steps.measure, "SETTLE_SLEWS", 2)
    monkeypatch.setattr(steps.decks, "QUIET_SLEWS", 0.5)
    assert worst(steps.check_arc(inverter, "A", INVERTING, largest, 2507.0), "window") > 1
