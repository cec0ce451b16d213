"""The scale bench: RC lines, the child run and its figures."""

import subprocess
import sys

import numpy as np
import pytest

from osric.benches import scale
from osric.elmore import elmore
from osric.projection import MOMENT_LIMIT


def result(nodes, error, where="oblique for tap8"):
    return {"nodes": nodes, "order": 12, "seconds": 0.5, "peak_mib": 90.0, "baseline_mib": 60.0,
            "moment_rel_err": error, "worst_model": where, "models": 11, "breakdowns": 1,
            "left_out": ["oblique for sink1 (rounding estimate 1.541e-08 above 1e-08)"]}


def test_line_holds_the_wire_it_stands_for():
    tree = scale.rc_line(1000)
    assert len(tree.capacitance) == 1001 and len(tree.resistors) == 1000
    assert list(tree.taps.values())[:2] == ["n111", "n222"] and tree.sinks == {"sink1": "n1000"}

    # draws of mean one over a thousand segments stay within a few percent of the wire
    total = sum(value for _, _, value in tree.resistors)
    assert total == pytest.approx(scale.LINE_RESISTANCE_KOHM, rel=0.05)
    assert tree.total_capacitance == pytest.approx(scale.LINE_CAPACITANCE_FF, rel=0.05)
    assert len({value for _, _, value in tree.resistors}) == 1000

    # a uniform line has Elmore delay R C / 2 at its far end, 1800 ps for this wire
    assert elmore(tree)["n1000"] == pytest.approx(1800.0, rel=0.1)


def test_line_is_the_same_for_a_seed_and_differs_for_another():
    assert scale.rc_line(50).resistors == scale.rc_line(50).resistors
    assert scale.rc_line(50).resistors != scale.rc_line(50, seed=7).resistors


def test_line_too_short_for_its_taps():
    scale.rc_line(scale.TAP_COUNT + 1)
    with pytest.raises(scale.ScaleError, match="at least 9 nodes, not 8"):
        scale.rc_line(scale.TAP_COUNT)


# run_size pins the child to the lowest core it may use. The promise is one core and one BLAS thread,
# and no judged figure depends on which allowed core that is, so the pick is not tested.
def test_child_run_reports_every_model():
    data = scale.run_size(1000)
    assert data["nodes"] == 1000 and data["order"] == 12
    assert data["models"] == 11

    # At q = 12 the oblique model of the far end breaks down on this line (rounding estimate
    # 1.5e-8), and the one of tap8 sits at the limit (1.0e-8); those of tap6 and nearer do not.
    names = [item.split(" (")[0] for item in data["left_out"]]
    assert "oblique for sink1" in names
    assert set(names) <= {"oblique for tap7", "oblique for tap8", "oblique for sink1"}
    assert all("(rounding estimate " in item for item in data["left_out"])
    assert data["breakdowns"] == len(names)
    assert 0 < data["moment_rel_err"] <= MOMENT_LIMIT
    assert data["peak_mib"] >= data["baseline_mib"] > 0


def test_child_run_that_fails_is_an_error():
    message = r"scale run of 8 nodes exited 1:\nosric: error: an RC line needs at least 9 nodes, not 8$"
    with pytest.raises(scale.ScaleError, match=message):
        scale.run_size(8)


def test_peak_memory_against_a_known_allocation():
    # 256 MiB written page by page must show as 256 MiB more peak, not half or twice that,
    # in a child started from a parent that holds 512 MiB itself
    code = ("import numpy as np; from osric.benches.scale import peak_rss_mib; before = peak_rss_mib(); "
            "block = np.ones(256 * 2**20 // 8); print(before, peak_rss_mib())")
    ballast = np.ones(512 * 2**20 // 8)
    before, after = map(float, subprocess.run([sys.executable, "-c", code], capture_output=True, text=True,
                                              check=True).stdout.split())
    assert ballast.sum() == 512 * 2**20 // 8
    assert before < 200
    assert 240 < after - before < 290


@pytest.mark.parametrize("text, message", [
    ("Name:\tpython\nVmPeak:\t 1000 kB\n", "no VmHWM line"),
    ("VmHWM:\t 12x kB\n", "unparsed line 'VmHWM:"),
    ("VmHWM:\t 12 MB\n", "unparsed line"),
])
def test_peak_memory_from_a_garbled_status(tmp_path, text, message):
    path = tmp_path / "status"
    path.write_text(text)
    with pytest.raises(scale.ScaleError, match=message):
        scale.peak_rss_mib(path)
    with pytest.raises(scale.ScaleError, match="cannot read the peak memory"):
        scale.peak_rss_mib(tmp_path / "absent")


def test_peak_memory_by_hand(tmp_path):
    path = tmp_path / "status"
    path.write_text("VmPeak:\t 900000 kB\nVmHWM:\t 204800 kB\nVmRSS:\t 1024 kB\n")
    assert scale.peak_rss_mib(path) == 200.0


def test_seconds_are_the_span_of_the_run(monkeypatch):
    ticks = iter([10.0, 12.5])
    monkeypatch.setattr(scale.time, "perf_counter", lambda: next(ticks))
    assert scale.measure(20, order=2)["seconds"] == pytest.approx(2.5)


@pytest.mark.parametrize("error, passed", [(MOMENT_LIMIT * 0.999, True), (MOMENT_LIMIT * 1.001, False),
                                           (float("inf"), False)])
def test_moment_limit(error, passed):
    lines, ok = scale.figures([result(10_000, error)])
    assert ok is passed
    assert f"scale_10000_moment_rel_err = {error:.3g}" in lines
    assert "# scale_10000 left out oblique for sink1 (rounding estimate 1.541e-08 above 1e-08), a breakdown, " \
           "and its claims with it" in lines
    assert any("above the limit" in line for line in lines) is not passed


def test_one_size_past_the_limit_fails_the_run():
    for sizes in ((1e-9, 2e-6), (2e-6, 1e-9)):
        lines, ok = scale.figures([result(1000, sizes[0]), result(10_000, sizes[1])])
        assert not ok
        assert sum("above the limit" in line for line in lines) == 1


def test_worst_model_is_the_largest_error(monkeypatch):
    from osric import projection

    # the claims of each model in turn; the pick must not depend on their order
    original = projection.Reducer.reduce
    for errors in ([1e-9, 3e-8, 2e-9], [3e-8, 1e-9, 2e-9]):
        sequence = iter(errors * 20)

        def reduce(self, method, q, target=None):
            model = original(self, method, q, target=target)
            model.breakdown = False
            model.moment_error = next(sequence)
            return model

        monkeypatch.setattr(projection.Reducer, "reduce", reduce)
        data = scale.measure(30, order=2)
        assert data["moment_rel_err"] == 3e-8
        assert data["breakdowns"] == 0


def test_no_model_left_to_check_is_an_error(monkeypatch):
    from osric import projection

    original = projection.Reducer.reduce

    def reduce(self, method, q, target=None):
        model = original(self, method, q, target=target)
        model.breakdown, model.note = True, "planted"
        return model

    monkeypatch.setattr(projection.Reducer, "reduce", reduce)
    with pytest.raises(scale.ScaleError, match="every model of the 30-node line broke down at q = 2"):
        scale.measure(30, order=2)
