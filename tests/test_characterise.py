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
