"""Rules of the cell measurements, checked on hand-made subcircuits and hand-made ngspice values."""

import concurrent.futures
import dataclasses
import math
import re
import shutil
import threading
from pathlib import Path

import pytest

from osric import kits
from osric.cells import decks, kitcells, measure
from osric.cells.decks import MAX_DOUBLINGS, PROBE_SHARE, STEP_SHARE
from osric.cells.measure import DRIVEN_SHARE, ROUNDING
from osric.spice.run import SpiceError

CASES = Path(__file__).parent / "cases" / "cells"
POINT = (50.0, 5.0)
HAND_TOLERANCE = 1e-2
KEY = "ab" * 32
HANG_GUARD_S = 60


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


# probe windows of a weak output

WEAK_OHMS = {"weak_inverter": 200e3, "weaker_inverter": 2e6}
WEAK_POINT = (5.0, 10.0)
WEAKER_POINT = (5.0, 20.0)
LARGEST_LOAD_PROBE = 1e-6           # s, an until that no probe reaches, so that every point runs


def weak_cell(setup, name, case="weak_inverter.sp"):
    """One of our test cells around the kit inverter, with the inverter copied beside it."""
    source = kits.kit_path("sg13g2", kitcells.kit_cells("sg13g2").netlist)
    copy = setup.build_root / "cells" / "cases" / f"{name}.sp"
    copy.parent.mkdir(parents=True, exist_ok=True)
    copy.write_text((CASES / case).read_text()
                    + kitcells.subcircuit(source.read_text(), "sg13g2_inv_1", source))
    return dataclasses.replace(setup, cell=name, copy=copy)


def probe_run(setup, point, until):
    planned = decks.arc_point(setup.header, *point)
    if until is None:
        return measure.arc_raw(setup, "A", "negative_unate", {}, [point])[point]
    return measure._run_arc(setup, "A", "negative_unate", {}, [planned], until=until)[planned]


@pytest.mark.parametrize("until", [None, LARGEST_LOAD_PROBE], ids=["grid point", "largest-load probe"])
def test_weak_output_doubles_its_probe_window(inverter, until):
    setup = weak_cell(inverter, "weak_inverter")
    values = probe_run(setup, WEAK_POINT, until)

    # 200 kOhm and 10 fF: 2 ns, so the output reaches 80% about ln(5) x 2 ns = 3.2 ns after the
    # ramp. The first window stops at 10 ps + 8.3 ps of ramp + 200 ps + 4 ramps + 20 kOhm x 10 fF
    # + one ramp more, 460 ps, and the third doubling (3.68 ns) holds the edge.
    first = decks.arc_point(setup.header, *WEAK_POINT)
    assert first.stop("a") == pytest.approx(0.460e-9, rel=1e-3)
    assert (values["doublings_a"], values["doublings_b"]) == (3, 3)

    # 20-80% of an RC charge is ln(4) R C, 2.77 ns, whatever the inverter does ahead of it
    hand = math.log(4) * WEAK_OHMS["weak_inverter"] * WEAK_POINT[1] * 1e-15
    assert values["slew_a"] == pytest.approx(hand, rel=2e-2)
    assert values["slew_b"] == pytest.approx(hand, rel=2e-2)


@pytest.mark.parametrize("until", [None, LARGEST_LOAD_PROBE], ids=["grid point", "largest-load probe"])
def test_output_past_the_last_doubled_window_stops_the_run(inverter, until):
    setup = weak_cell(inverter, "weaker_inverter")
    first = decks.arc_point(setup.header, *WEAKER_POINT).stop("a")

    # 2 MOhm and 20 fF reach 80% about ln(5) x 40 ns = 64 ns after the ramp: past 64 windows of
    # 0.66 ns, inside 128 of them, so one doubling more than allowed would hold the edge
    crossing = math.log(5) * WEAK_OHMS["weaker_inverter"] * WEAKER_POINT[1] * 1e-15
    assert 2 ** MAX_DOUBLINGS * first < crossing < 2 ** (MAX_DOUBLINGS + 1) * first

    window = 2 ** MAX_DOUBLINGS * first * 1e9
    message = (f"weaker_inverter A to Y (negative_unate, sg13g2 typ_1p20V_25C): Y has not crossed 0.24 V, the far "
               f"slew threshold of fall_transition, after A rises, by the end of a {window:.4g} ns probe window "
               f"doubled {MAX_DOUBLINGS} times, at transition 5 ps, load 20 fF")
    with pytest.raises(SpiceError, match=re.escape(message)):
        probe_run(setup, WEAKER_POINT, until)


@pytest.mark.parametrize("point", [(5.0, 0.5), (2507.4, 600.0)], ids=["fastest corner", "slowest corner"])
def test_probe_of_an_ordinary_cell_keeps_its_first_window(inverter, point):
    planned = decks.arc_point(inverter.header, *point)
    text = decks.arc_deck(inverter, "A", "negative_unate", {}, [planned])
    for name in "ab":
        assert f'set osric_probe_stop = "{decks.spice_number(planned.stop(name))}"' in text
    values = measure.arc_raw(inverter, "A", "negative_unate", {}, [point])[point]
    assert (values["doublings_a"], values["doublings_b"]) == (0, 0)


@pytest.mark.parametrize("line", ["osric p7 unsettled_a 4.2e-08", "osric p0 unsettled_a soon"])
def test_garbled_window_line_fails(monkeypatch, inverter, line):
    monkeypatch.setattr(measure, "run_session", lambda *arguments, **options: line + "\n")
    planned = decks.arc_point(inverter.header, *POINT)
    with pytest.raises(SpiceError, match="garbled result line"):
        measure._run_arc(inverter, "A", "negative_unate", {}, [planned])


# an output that crosses before its input

@pytest.mark.parametrize("point", [(1000.0, 0.5), (2507.4, 5.0)])
def test_negative_delay_keeps_the_window_of_its_transition(inverter, point):
    # ngspice's compose read "values 1.07e-10 -1.28e-10" as one value, their difference, so a
    # negative delay shortened the window by half of it and the run stopped on its settling check
    setup = weak_cell(inverter, "early_inverter", "early_inverter.sp")
    values = measure.arc_raw(setup, "A", "negative_unate", {}, [point])[point]
    planned = decks.arc_point(setup.header, *point)
    assert values["delay_a"] < -100e-12 < 100e-12 < values["delay_b"]

    # eight transitions past the crossing, or past the ramp's end when that is later
    needed = decks.settled(planned.start, planned.ramp_a, planned.cross_a, values["delay_a"], values["slew_a"])
    assert needed == pytest.approx(planned.start + planned.ramp_a + 8 * values["slew_a"], rel=1e-12)
    assert values["end_a"] == pytest.approx(needed, rel=1e-2)


# step rerun

def first_run(point, slew_a, slew_b, step_a, step_b):
    return {"step_a": step_a, "step_b": step_b, "slew_a": slew_a, "slew_b": slew_b,
            "end_a": point.end_a, "end_b": point.end_b}


@pytest.mark.parametrize("edge", ["a", "b"])
@pytest.mark.parametrize("factor, refused", [(1.001, True), (1.0, False), (0.999, False)])
def test_refined_step_is_checked(monkeypatch, inverter, edge, factor, refused):
    # each edge's step against its own transition: 30 ps on edge a, 45 ps on edge b; the first run
    # took half of the edge's transition, and the rerun takes factor times STEP_SHARE of it on
    # the edge under test
    point = decks.arc_point(inverter.header, *POINT)
    slews = {"a": 30e-12, "b": 45e-12}
    first = first_run(point, slews["a"], slews["b"], STEP_SHARE * slews["a"], STEP_SHARE * slews["b"])
    first[f"step_{edge}"] = 0.5 * slews[edge]
    rerun = dict(first, step_a=STEP_SHARE * slews["a"], step_b=STEP_SHARE * slews["b"])
    rerun[f"step_{edge}"] = factor * STEP_SHARE * slews[edge]
    calls = []

    def fake_run(setup, pin, sense, side_levels, points, until=None):
        calls.append(points)
        return {fixed: rerun for fixed in points}

    monkeypatch.setattr(measure, "_run_arc", fake_run)
    if refused:
        with pytest.raises(SpiceError, match=rf"not both within {STEP_SHARE:g} of their output transitions at "
                                             r"transition 50 ps"):
            measure._refine_steps(inverter, "A", "negative_unate", {}, {point: first})
    else:
        assert measure._refine_steps(inverter, "A", "negative_unate", {}, {point: first}) == {point: rerun}

    # once, at PROBE_SHARE of each edge's transition, over the first run's windows
    assert len(calls) == 1 and len(calls[0]) == 1
    again = calls[0][0]
    assert (again.step_a, again.step_b) == pytest.approx((PROBE_SHARE * 30e-12, PROBE_SHARE * 45e-12))
    assert (again.end_a, again.end_b) == (point.end_a, point.end_b)


def test_step_share_of_the_input_ramp_is_no_rule(monkeypatch, inverter):
    # a step of half the input ramp is fine when the output transitions are long
    point = decks.arc_point(inverter.header, *POINT)
    values = first_run(point, 20 * point.ramp_a, 30 * point.ramp_a, 0.5 * point.ramp_a, 0.5 * point.ramp_a)
    monkeypatch.setattr(measure, "_run_arc", lambda *arguments, **options: pytest.fail("a fine step ran again"))
    assert measure._refine_steps(inverter, "A", "negative_unate", {}, {point: values}) == {point: values}


# windows against the output's settling

RAMP_END, LATE = "ramp end", "late output"


def window_values(point, slews, delays, edge, share):
    """Measured values whose window of edge a (rising input) or b ends at share of the time it
    settles, with the other window ample. The hand rule: half of the planned eight times the larger
    of the transition and half the delay, after the later of the ramp's end and the output's
    crossing."""
    values = {"slew_a": slews[0], "slew_b": slews[1], "delay_a": delays[0], "delay_b": delays[1]}
    settled = {"a": max(point.start + point.ramp_a, point.start + point.cross_a + delays[0])
               + 4 * max(slews[0], 0.5 * delays[0]),
               "b": max(point.start + point.ramp_b, point.start + point.cross_b + delays[1])
               + 4 * max(slews[1], 0.5 * delays[1])}
    for name in "ab":
        values[f"end_{name}"] = share * settled[name] if name == edge else 2 * settled[name]
    return values


@pytest.mark.parametrize("edge, input_edge", [("a", "rising"), ("b", "falling")])
@pytest.mark.parametrize("slews", [(40e-12, 60e-12), (60e-12, 40e-12)])
@pytest.mark.parametrize("delays", [(20e-12, 20e-12), (900e-12, 700e-12)], ids=[RAMP_END, LATE])
@pytest.mark.parametrize("share, refused", [(1 - 2 * ROUNDING, True), (1 - ROUNDING / 2, False), (1.0, False)])
def test_window_against_the_output_settling(inverter, edge, input_edge, slews, delays, share, refused):
    point = decks.arc_point(inverter.header, *POINT)
    values = window_values(point, slews, delays, edge, share)
    if refused:
        with pytest.raises(SpiceError, match=f"the window of the {input_edge} input ends at .* before its output "
                                             f"settles at .*, at transition 50 ps, load 5 fF"):
            measure._check_settle(inverter, "A", "negative_unate", {}, point, values)
    else:
        measure._check_settle(inverter, "A", "negative_unate", {}, point, values)


@pytest.mark.parametrize("edge", ["a", "b"])
def test_window_exactly_at_the_limit(inverter, edge):
    point = decks.arc_point(inverter.header, *POINT)
    values = window_values(point, (40e-12, 60e-12), (20e-12, 900e-12), edge, 2.0)
    ramp, cross = (point.ramp_a, point.cross_a) if edge == "a" else (point.ramp_b, point.cross_b)
    delay, slew = values[f"delay_{edge}"], values[f"slew_{edge}"]
    # the same operations in the same order as the rule, so the window ends on the limit itself
    values[f"end_{edge}"] = (max(point.start + ramp, point.start + cross + delay)
                             + 4.0 * max(slew, 0.5 * delay)) * (1 - ROUNDING)
    measure._check_settle(inverter, "A", "negative_unate", {}, point, values)


# at 50 ps the inverter's input crosses 41.7 ps into its 83.3 ps ramp, which starts at 10 ps.
# An output 900 ps later with a 40 ps transition must settle by 10 + 41.7 + 900 + 4 x 450 ps, the
# half delay standing for the inner stages. A 300 ps transition 100 ps later crosses at 151.7 ps,
# after the ramp's end at 93.3 ps, and must settle by 151.7 + 4 x 300 ps.
@pytest.mark.parametrize("slew, delay, short, enough, settles", [
    (40e-12, 900e-12, 2751.0e-12, 2752.0e-12, "2.752e-09"),
    (300e-12, 100e-12, 1351.0e-12, 1352.0e-12, "1.352e-09"),
], ids=["delay sets it", "transition sets it"])
def test_window_by_hand(inverter, slew, delay, short, enough, settles):
    point = decks.arc_point(inverter.header, *POINT)
    assert point.start + point.cross_a == pytest.approx(51.67e-12, rel=1e-4)
    values = window_values(point, (slew, 60e-12), (delay, 20e-12), "b", 2.0)
    values["end_a"] = short
    with pytest.raises(SpiceError, match=f"rising input ends at {short:.4g} s, before its output settles at {settles} s"):
        measure._check_settle(inverter, "A", "negative_unate", {}, point, values)
    values["end_a"] = enough
    measure._check_settle(inverter, "A", "negative_unate", {}, point, values)


# output levels of the truth table

def fake_levels(monkeypatch, levels):
    """truth_table over hand-made (down, up) levels per input vector, in vector order."""
    found = {f"v{index}": {"down": down, "up": up} for index, (down, up) in enumerate(levels)}
    monkeypatch.setattr(measure, "cached_session", lambda setup, text, expected, what, places: found)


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


# job slots

@pytest.mark.parametrize("count", [0, -1, 1.5, True, "2"])
def test_jobs_must_be_a_whole_number_of_at_least_one(count):
    with pytest.raises(ValueError, match="number of jobs"):
        measure.set_jobs(count)


def test_sessions_wait_for_a_job_slot(monkeypatch, inverter):
    # two slots: the first two sessions meet at the barrier together, and no third one ever runs
    # beside them
    running, most, lock = [0], [0], threading.Lock()
    barrier = threading.Barrier(2, timeout=HANG_GUARD_S)

    def fake_batch(text, folder, spiceinit, what):
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        try:
            barrier.wait()
        except threading.BrokenBarrierError:
            pass
        with lock:
            running[0] -= 1
        return ""

    monkeypatch.setattr(measure.run, "run_batch", fake_batch)
    previous = measure.jobs()
    measure.set_jobs(2)
    try:
        with concurrent.futures.ThreadPoolExecutor(4) as pool:
            list(pool.map(lambda index: measure.run_session(inverter, "* deck", "test"), range(4)))
    finally:
        measure.set_jobs(previous)
    assert most[0] == 2
