"""Rules of the cell measurements, checked on hand-made subcircuits and hand-made ngspice values."""

import dataclasses
import re
import shutil
from pathlib import Path

import pytest

from osric.cells import decks, measure
from osric.cells.decks import PROBE_SHARE, SETTLE_SLEWS, STEP_SHARE
from osric.cells.measure import DRIVEN_SHARE, ROUNDING
from osric.spice.run import SpiceError

CASES = Path(__file__).parent / "cases" / "cells"
POINT = (50.0, 5.0)
HAND_TOLERANCE = 1e-2
KEY = "ab" * 32


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    return measure.prepare("sg13g2", "sg13g2_inv_1", tmp_path_factory.mktemp("measure"))


def hand_cell(setup, name):
    """The inverter's setup (header, models, corner, ports) around one of our subcircuits."""
    copy = setup.build_root / "cells" / "cases" / f"{name}.sp"
    copy.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / f"{name}.sp", copy)
    return dataclasses.replace(setup, cell=name, copy=copy)


# pin capacitance and leakage by hand

@pytest.mark.parametrize("read", [measure.pin_capacitance, measure.pin_capacitance_by_sense_source])
def test_capacitance_of_a_plain_capacitor(inverter, read):
    # the pin holds 4 fF and nothing else, so each edge moves 4 fF x 1.2 V and gives 4 fF back
    rise, fall = read(hand_cell(inverter, "hand_capacitor"), "A")
    assert rise == pytest.approx(4.0, rel=HAND_TOLERANCE)
    assert fall == pytest.approx(4.0, rel=HAND_TOLERANCE)

    # a window that opens on the falling ramp's corner read 3.992 fF here
    assert fall == pytest.approx(rise, rel=1e-3)


def test_leakage_of_resistors(inverter):
    setup = hand_cell(inverter, "hand_leakage")
    states = measure.leakage_states(setup)

    # 1.2 V over 1 MOhm is 1.2 uA and 1440 nW from VDD; A high adds 1.2 V over 2 MOhm, 0.6 uA and 720 nW
    assert [state["when"] for state in states] == ["!A", "A"]
    low, high = states
    assert low["power_nw"] == pytest.approx(1440.0, rel=HAND_TOLERANCE)
    assert high["power_nw"] == pytest.approx(2160.0, rel=HAND_TOLERANCE)
    assert low["supplies"]["VDD"] == pytest.approx(1.2e-6, rel=HAND_TOLERANCE)
    assert high["supplies"]["VDD"] == pytest.approx(1.2e-6, rel=HAND_TOLERANCE)
    assert abs(low["inputs"]["A"]) < 1e-12
    assert high["inputs"]["A"] == pytest.approx(0.6e-6, rel=HAND_TOLERANCE)

    assert measure.leakage(setup) == [("!A", low["power_nw"]), ("A", high["power_nw"])]


# step rerun

def slews_with_least(kind, least, ramp):
    """slew_a and slew_b such that kind (slew_a, slew_b or ramp) is the least of ramp and slews."""
    if kind == "ramp":
        return 2 * ramp, 3 * ramp
    return (least, 1.5 * least) if kind == "slew_a" else (1.5 * least, least)


@pytest.mark.parametrize("kind", ["slew_a", "slew_b", "ramp"])
@pytest.mark.parametrize("factor, refused", [(1.001, True), (1.0, False), (0.999, False)])
def test_refined_step_is_checked(monkeypatch, inverter, kind, factor, refused):
    point = decks.arc_point(inverter.header, *POINT)
    least = 30e-12 if kind != "ramp" else point.ramp
    slew_a, slew_b = slews_with_least(kind, least, point.ramp)

    # the first run took half of the least span, the rerun factor times STEP_SHARE of it
    first = {"step": 0.5 * least, "slew_a": slew_a, "slew_b": slew_b, "fall_start": point.fall_start}
    rerun = dict(first, step=factor * STEP_SHARE * least)
    calls = []

    def fake_run(setup, pin, sense, side_levels, points, until=None):
        calls.append(points)
        return {fixed: rerun for fixed in points}

    monkeypatch.setattr(measure, "_run_arc", fake_run)
    if refused:
        with pytest.raises(SpiceError, match=r"still above 0\.1 of the ramp and slews at transition 50 ps, load 5 fF"):
            measure._refine_steps(inverter, "A", "negative_unate", {}, {point: first})
    else:
        assert measure._refine_steps(inverter, "A", "negative_unate", {}, {point: first}) == {point: rerun}
    assert len(calls) == 1 and len(calls[0]) == 1
    assert calls[0][0].step == pytest.approx(PROBE_SHARE * least)


def test_fine_step_is_not_run_again(monkeypatch, inverter):
    point = decks.arc_point(inverter.header, *POINT)
    values = {"step": STEP_SHARE * 30e-12, "slew_a": 30e-12, "slew_b": 45e-12, "fall_start": point.fall_start}
    monkeypatch.setattr(measure, "_run_arc", lambda *arguments, **options: pytest.fail("a fine step ran again"))
    assert measure._refine_steps(inverter, "A", "negative_unate", {}, {point: values}) == {point: values}


# settling time against the measured slews

def settling(point, settle, slews):
    return {"slew_a": slews[0], "slew_b": slews[1], "fall_start": point.rise_end + settle}


@pytest.mark.parametrize("slews", [(40e-12, 60e-12), (60e-12, 40e-12)])
@pytest.mark.parametrize("share, refused", [(1 - 2 * ROUNDING, True), (1 - ROUNDING / 2, False), (1.0, False)])
def test_settle_against_the_slower_slew(inverter, slews, share, refused):
    point = decks.arc_point(inverter.header, *POINT)
    # half of SETTLE_SLEWS times the slower slew, 60 ps, on top of the point's own base
    needed = point.settle_base + 4 * 60e-12
    values = settling(point, share * needed, slews)
    if refused:
        with pytest.raises(SpiceError, match="short of 1.573e-09 s for the measured slews at transition 50 ps"):
            measure._check_settle(inverter, "A", "negative_unate", point, values)
    else:
        measure._check_settle(inverter, "A", "negative_unate", point, values)


@pytest.mark.parametrize("slews", [(40e-12, 60e-12), (60e-12, 40e-12)])
def test_settle_exactly_at_the_limit(inverter, slews):
    point = decks.arc_point(inverter.header, *POINT)
    limit = (point.settle_base + SETTLE_SLEWS / 2 * 60e-12) * (1 - ROUNDING)
    values = settling(point, limit, slews)
    # these times add and subtract exactly in binary, so the settle is the limit itself
    assert values["fall_start"] - point.rise_end == limit
    measure._check_settle(inverter, "A", "negative_unate", point, values)


@pytest.mark.parametrize("slews", [(40e-12, 60e-12), (60e-12, 40e-12)])
def test_settle_for_the_faster_slew_only_is_refused(inverter, slews):
    point = decks.arc_point(inverter.header, *POINT)
    values = settling(point, point.settle_base + 4 * 40e-12, slews)
    with pytest.raises(SpiceError, match="settling time"):
        measure._check_settle(inverter, "A", "negative_unate", point, values)


# output levels of the truth table

def fake_levels(monkeypatch, levels):
    """truth_table over hand-made (down, up) levels per input vector, in vector order."""
    found = {f"v{index}": {"down": down, "up": up} for index, (down, up) in enumerate(levels)}
    monkeypatch.setattr(measure, "_single_point", lambda setup, text, expected, what, places: found)


def test_levels_exactly_at_the_margins(monkeypatch, inverter):
    # computed as truth_table does, so each level sits exactly on its margin: 0.12 V and 1.08 V
    low = DRIVEN_SHARE * inverter.vdd
    high = inverter.vdd - DRIVEN_SHARE * inverter.vdd
    fake_levels(monkeypatch, [(high, high), (low, low)])
    assert measure.truth_table(inverter) == {(0,): 1, (1,): 0}

    fake_levels(monkeypatch, [(low, high), (0.0, inverter.vdd)])
    assert measure.truth_table(inverter) == {(0,): "z", (1,): "z"}


@pytest.mark.parametrize("down, up", [(0.0, 1.0799), (1.0799, 1.2), (1.2, 1.0799), (0.1201, 1.2), (0.0, 0.1201)])
def test_level_just_past_the_margin_is_refused(monkeypatch, inverter, down, up):
    fake_levels(monkeypatch, [(1.2, 1.2), (down, up)])
    message = f"sits at {down:.4g} V pulled down and {up:.4g} V pulled up with inputs A, neither"
    with pytest.raises(SpiceError, match=re.escape(message)):
        measure.truth_table(inverter)


# cache entries

def stored(tmp_path, data):
    cache = measure.Cache(tmp_path)
    cache.put(KEY, data)
    return cache, cache._path(KEY)


@pytest.mark.parametrize("names", [["step", "slew_a"], ["step"], []])
def test_cache_entry_with_the_names_asked_for_or_more(tmp_path, names):
    cache, path = stored(tmp_path, {"step": 1e-12, "slew_a": 4e-11})
    assert cache.get(KEY, names) == {"step": 1e-12, "slew_a": 4e-11}
    assert path.is_file()


@pytest.mark.parametrize("data, reason", [
    ({"step": 1e-12}, "lacks measure 'slew_a'"),
    (["step", "slew_a"], "is not a JSON object"),
    ({"step": 1e-12, "slew_a": "4e-11"}, "not a finite number"),
    ({"step": 1e-12, "slew_a": True}, "not a finite number"),
])
def test_bad_cache_entry_is_dropped(tmp_path, capsys, data, reason):
    cache, path = stored(tmp_path, data)
    assert cache.get(KEY, ["step", "slew_a"]) is None
    assert not path.exists()
    assert reason in capsys.readouterr().err


def test_unreadable_cache_entry_is_dropped(tmp_path, capsys):
    cache, path = stored(tmp_path, {})
    path.write_text('{"step": 1e-12,')
    assert cache.get(KEY, ["step"]) is None
    assert not path.exists()
    assert "cannot be read" in capsys.readouterr().err
