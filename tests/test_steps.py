"""The step check's own rules, on hand-made figures; the runs themselves are in test_cells.py."""

import math

import pytest

from osric.cells import steps
from osric.cells.steps import StepError, bound_ratio, check_points, energy_ratio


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


# the report and its verdict

def fake_arcs(monkeypatch, figures):
    """run() over hand-made figures per (cell, pin) instead of ngspice."""
    cells = sorted({cell for cell, _ in figures})
    monkeypatch.setattr(steps.kitcells, "CELLS", {"sg13g2": tuple(cells)})
    monkeypatch.setattr(steps.kitcells, "copy_cell", lambda kit, cell, build_root: None)

    class Setup:
        def __init__(self, cell):
            self.cell = cell
            self.ports = type("Ports", (), {"inputs": ("A",)})()

    monkeypatch.setattr(steps.measure, "prepare", lambda kit, cell, build_root, copy: Setup(cell))
    monkeypatch.setattr(steps.measure, "truth_table", lambda setup: {(0,): 0, (1,): 1})
    monkeypatch.setattr(steps, "check_arc", lambda setup, pin, sense, limit: figures[(setup.cell, pin)])


def point_figures(delay, transition, energy, window=0.5):
    return {"step": {"delay": (delay, 0.1), "transition": (transition, 0.2), "energy": (energy, 0.3)},
            "window": {"delay": (window, 0.1), "transition": (window, 0.2), "energy": (window, 0.3)}}


@pytest.mark.parametrize("order", [0, 1])
def test_worst_point_of_each_cell_is_reported(monkeypatch, order):
    ratios = [point_figures(0.2, 0.9, 0.1), point_figures(0.7, 0.3, 0.4)]
    if order:
        ratios.reverse()
    points = dict(zip([(5.0, 0.5), (1500.0, 0.5)][::(-1 if order else 1)], ratios))
    fake_arcs(monkeypatch, {("cell_x", "A"): points})
    lines, passed = steps.run("sg13g2")
    assert passed
    values = {line.split(" = ")[0]: float(line.split(" = ")[1].split()[0]) for line in lines}
    assert values == {"cell_x_delay_step_ratio": 0.7, "cell_x_transition_step_ratio": 0.9,
                      "cell_x_energy_step_ratio": 0.4, "cell_x_delay_window_ratio": 0.5,
                      "cell_x_transition_window_ratio": 0.5, "cell_x_energy_window_ratio": 0.5}
    assert "at arc A, 5 ps, 0.5 fF" in next(line for line in lines if "transition_step" in line)


@pytest.mark.parametrize("check", ["step", "window"])
@pytest.mark.parametrize("kind", ["delay", "transition", "energy"])
@pytest.mark.parametrize("ratio, passes", [(1.0, True), (1.001, False)])
def test_any_figure_past_its_bound_fails(monkeypatch, check, kind, ratio, passes):
    figures = point_figures(0.5, 0.5, 0.5)
    figures[check][kind] = (ratio, 0.0)
    fake_arcs(monkeypatch, {("cell_x", "A"): {(5.0, 0.5): figures}})
    assert steps.run("sg13g2")[1] is passes


# the check in ngspice

@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    return steps.measure.prepare("sg13g2", "sg13g2_inv_1", tmp_path_factory.mktemp("steps"))


def worst(figures, check):
    return max(ratio for point in figures.values() for ratio, _ in point[check].values())


def test_inverter_passes_at_our_step_and_windows(inverter):
    figures = steps.check_arc(inverter, "A", "negative_unate", 2507.0)
    assert worst(figures, "step") <= 1 and worst(figures, "window") <= 1


def test_coarse_step_fails_the_check(monkeypatch, inverter):
    # a maximum step of half the output transition, with the rerun rule widened to match
    monkeypatch.setattr(steps.decks, "PROBE_SHARE", 0.5)
    monkeypatch.setattr(steps.decks, "STEP_SHARE", 0.625)
    monkeypatch.setattr(steps.measure, "STEP_SHARE", 0.625)
    assert worst(steps.check_arc(inverter, "A", "negative_unate", 2507.0), "step") > 1


def test_short_windows_fail_the_check(monkeypatch, inverter):
    # windows of two transitions past the crossing, and a settling rule widened to match
    monkeypatch.setattr(steps.decks, "SETTLE_SLEWS", 2)
    monkeypatch.setattr(steps.measure, "SETTLE_SLEWS", 2)
    monkeypatch.setattr(steps.decks, "QUIET_SLEWS", 0.5)
    assert worst(steps.check_arc(inverter, "A", "negative_unate", 2507.0), "window") > 1
