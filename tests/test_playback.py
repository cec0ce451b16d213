"""Playback of full and reduced RC networks in ngspice, and the comparison of what it measures."""

import dataclasses
import math
import shutil
from pathlib import Path

import numpy as np
import pytest
import scipy.linalg
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

from osric import compare, elmore, kits, mna
from osric.benches.wires import BenchError, Worst, read_listed_misses
from osric.projection import ReducedModel, Reducer, check
from osric.rctree import RCTree
from osric.spice import decks, run
from osric.spice.run import Measure, SpiceError

CASES = Path(__file__).parent / "cases"
REPOSITORY = Path(__file__).parents[1]
HEADER_CASE = CASES / "playback_header.lib"
RELATIVE = 5e-3


@pytest.fixture(scope="module")
def header():
    return kits.read_header(HEADER_CASE)


def single_rc(resistance, capacitance):
    return RCTree(name="single_rc", root="in", capacitance={"in": 0.0, "out": capacitance},
                  resistors=[("in", "out", resistance)], sinks={"sink1": "out"})


def hand_tree():
    return RCTree.read(CASES / "hand_tree.json")


def largest_elmore(tree):
    return max(elmore.elmore(tree).values())


def play(sessions, tmp_path):
    return run.run_sessions(sessions, cache_folder=tmp_path / "cache", run_root=tmp_path / "run",
                            jobs=2, progress=False)


# reference responses to a 0-to-1 ramp of length full

def one_pole_response(tau, full):
    def response(time):
        time = np.asarray(time, dtype=float)
        early = np.minimum(time, full)
        during = (early - tau * (1 - np.exp(-early / tau))) / full
        return np.where(time <= full, during, 1 - (1 - during) * np.exp(-(time - full) / tau))
    return response


def model_states(model, full, stop):
    """z(t) of Cr dz/dt + Gr z = Br u by a tight explicit integration, split at the ramp's end."""
    rate = np.linalg.solve(model.Cr, model.Gr)
    drive = np.linalg.solve(model.Cr, model.Br)

    def derivative(input_of_time):
        return lambda time, z: drive * input_of_time(time) - rate @ z

    options = dict(method="DOP853", rtol=1e-10, atol=1e-12, dense_output=True)
    ramp = solve_ivp(derivative(lambda time: time / full), (0.0, full), np.zeros(model.order), **options)
    settle = solve_ivp(derivative(lambda time: 1.0), (full, stop), ramp.y[:, -1], **options)

    def states(time):
        time = np.asarray(time, dtype=float)
        return np.where(time <= full, ramp.sol(np.minimum(time, full)), settle.sol(np.maximum(time, full)))
    return states


def reference_measure(response, header, full, stop):
    """Delay and Liberty slew of a rising response, levels as fractions of the swing."""
    times = np.linspace(0.0, stop, 20001)
    values = response(times)

    def first_crossing(level):
        index = int(np.argmax(values >= level))
        assert values[index] >= level, f"reference never reaches {level}"
        return brentq(lambda time: float(response(time)) - level, times[index - 1], times[index], xtol=1e-9)

    delay = first_crossing(header.output_threshold_rise) - header.input_threshold_rise * full
    slew = (first_crossing(header.slew_upper_rise) - first_crossing(header.slew_lower_rise)) / header.slew_derate
    return Measure(delay, slew)


def assert_measure(measured, expected, relative=RELATIVE):
    assert measured.delay_ps == pytest.approx(expected.delay_ps, rel=relative)
    assert measured.slew_ps == pytest.approx(expected.slew_ps, rel=relative)


# kit header

@pytest.mark.parametrize("name, voltage", [("sky130hd", 1.8), ("sg13g2", 1.2)])
def test_kit_header(name, voltage):
    header = kits.kit_header(name)
    assert header.input_threshold_rise == header.input_threshold_fall == 0.5
    assert header.output_threshold_rise == header.output_threshold_fall == 0.5
    assert header.slew_lower_rise == header.slew_lower_fall == 0.2
    assert header.slew_upper_rise == header.slew_upper_fall == 0.8
    assert header.slew_derate == 1.0
    assert header.nom_voltage == voltage


def test_unknown_kit():
    with pytest.raises(kits.KitError, match=r"unknown kit 'nokit'; known kits: sg13g2, sky130hd"):
        kits.kit("nokit")
    with pytest.raises(kits.KitError, match="unknown kit 'nokit'"):
        kits.kit_header("nokit")


def test_header_case(header):
    assert header.nom_voltage == 1.8
    assert header.time_unit_ps == 1000.0
    assert header.full_ramp_ps(200.0) == pytest.approx(1000.0 / 3)
    assert header.full_ramp_fall_ps(200.0) == pytest.approx(1000.0 / 3)
    derated = dataclasses.replace(header, slew_derate=0.5)
    assert derated.full_ramp_ps(200.0) == pytest.approx(500.0 / 3)


def header_variant(tmp_path, old, new):
    text = HEADER_CASE.read_text()
    assert old in text
    path = tmp_path / "variant.lib"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("    slew_derate_from_library : 1.0;\n", "", "has no slew_derate_from_library"),
    ("slew_derate_from_library : 1.0;", "slew_derate_from_library : abc;",
     "slew_derate_from_library = 'abc' is not a float"),
    ("nom_voltage : 1.8;", "nom_voltage : 1.8 1.2;", "Liberty header does not parse"),
    ("slew_lower_threshold_pct_rise : 20.0;", "slew_lower_threshold_pct_rise : 85.0;",
     "slew lower threshold is not below the upper one"),
    ("slew_lower_threshold_pct_rise : 20.0;", "slew_lower_threshold_pct_rise : 80.0;",
     "slew lower threshold is not below the upper one"),
    ("slew_upper_threshold_pct_fall : 80.0;", "slew_upper_threshold_pct_fall : 19.9;",
     "slew lower threshold is not below the upper one"),
    ("output_threshold_pct_rise : 50.0;", "output_threshold_pct_rise : 100.0;",
     r"output_threshold_pct_rise = 100.0 is outside 0 \.\.\. 100 percent"),
    ("input_threshold_pct_fall : 50.0;", "input_threshold_pct_fall : 0.0;",
     r"input_threshold_pct_fall = 0.0 is outside 0 \.\.\. 100 percent"),
    ('time_unit : "1ns";', 'time_unit : "1us";', "time_unit '1us' is neither 1ps nor 1ns"),
    ("slew_derate_from_library : 1.0;", "slew_derate_from_library : 0.0;", "must be positive"),
    ("nom_voltage : 1.8;", "nom_voltage : -1.8;", "must be positive"),
])
def test_header_rejects(tmp_path, old, new, message):
    path = header_variant(tmp_path, old, new)
    with pytest.raises(kits.KitError, match=message) as caught:
        kits.read_header(path)
    assert str(path) in str(caught.value)


@pytest.mark.parametrize("old, new, check", [
    ("slew_lower_threshold_pct_rise : 20.0;", "slew_lower_threshold_pct_rise : 79.9;",
     lambda header: header.slew_lower_rise == pytest.approx(0.799)),
    ("output_threshold_pct_rise : 50.0;", "output_threshold_pct_rise : 99.9;",
     lambda header: header.output_threshold_rise == pytest.approx(0.999)),
    ('time_unit : "1ns";', 'time_unit : "1ps";', lambda header: header.time_unit_ps == 1.0),
    ("slew_derate_from_library : 1.0;", "slew_derate_from_library : 0.6;",
     lambda header: header.full_ramp_ps(120.0) == pytest.approx(120.0)),
])
def test_header_accepts_inside_limits(tmp_path, old, new, check):
    assert check(kits.read_header(header_variant(tmp_path, old, new)))


def test_header_without_cell_group(tmp_path):
    text = HEADER_CASE.read_text()
    path = tmp_path / "headless.lib"
    path.write_text(text[:text.index('    cell ("playback_buf")')] + "}\n")
    with pytest.raises(kits.KitError, match="headless.lib: no cell group"):
        kits.read_header(path)


def test_header_missing_file(tmp_path):
    with pytest.raises(kits.KitError, match="absent.lib: no such Liberty file"):
        kits.read_header(tmp_path / "absent.lib")


# ngspice log

LOG = """\
Circuit: * osric full rc network of net single_rc
No. of Data Rows : 18061
d1_1                =  6.931935e-10 targ=  7.098602e-10 trig=  1.666667e-11
osric rise20 sink1 6.93194E-10 1.38629E-09
osric rise20 tap1 4.1E-11 -2.5e-12
osric fall200 sink1 7.5e-10 1.5e-09
osric fall200 tap1 5.0e-11 3.0e-11
Note: Simulation executed from .control section
"""


def log_points(header):
    return [decks.make_point(header, 20, "rise", 50.0), decks.make_point(header, 200, "fall", 50.0)]


def test_parse_good_log(header):
    found = run.parse_output(LOG, log_points(header), ["sink1", "tap1"], {"rise20": 1.0, "fall200": 1.0})
    assert found[("rise20", "sink1")].delay_ps == pytest.approx(693.194)
    assert found[("rise20", "sink1")].slew_ps == pytest.approx(1386.29)
    assert found[("rise20", "tap1")] == Measure(pytest.approx(41.0), pytest.approx(-2.5))
    assert found[("fall200", "tap1")] == Measure(pytest.approx(50.0), pytest.approx(30.0))
    assert len(found) == 4


def test_parse_divides_slew_by_derate(header):
    found = run.parse_output(LOG, log_points(header), ["sink1"], {"rise20": 0.5, "fall200": 2.0})
    assert found[("rise20", "sink1")].slew_ps == pytest.approx(2772.58)
    assert found[("rise20", "sink1")].delay_ps == pytest.approx(693.194)
    assert found[("fall200", "sink1")].slew_ps == pytest.approx(750.0)


@pytest.mark.parametrize("old, new, message", [
    ("osric fall200 tap1 5.0e-11 3.0e-11\n", "", "no measure for tap1 at fall200"),
    ("osric rise20 sink1 6.93194E-10 1.38629E-09", "osric rise20 sink1  ", "no measure for sink1 at rise20"),
    ("osric rise20 tap1 4.1E-11 -2.5e-12", "osric rise20 tap1 4.1E-11 abc",
     r"unparsed measure for tap1 at rise20: 'osric rise20 tap1 4.1E-11 abc'"),
    ("osric rise20 tap1 4.1E-11 -2.5e-12", "osric rise20 tap1 nan 2.5e-12", "unparsed measure for tap1 at rise20"),
    ("Note: Simulation", "Error: measure  d2_1  trig(TARG) : out of interval\nNote: Simulation",
     r"ngspice reported: Error: measure  d2_1  trig\(TARG\) : out of interval"),
    ("No. of Data Rows : 18061", " meas tran d2_1 trig v(in) val=0.9 rise=1 failed!",
     r"ngspice reported: meas tran d2_1 .* failed!"),
])
def test_parse_rejects(header, old, new, message):
    assert old in LOG
    with pytest.raises(SpiceError, match=message):
        run.parse_output(LOG.replace(old, new), log_points(header), ["sink1", "tap1"],
                         {"rise20": 1.0, "fall200": 1.0})


# step rule

@pytest.mark.parametrize("full, largest, step, stop", [
    (33.0, 90.0, 33.0 / 50, 33.0 + 12 * 90.0),
    (90.0, 33.0, 33.0 / 50, 90.0 + 12 * 33.0),
    (100.0, 1.9, 2.0 / 50, 100.0 + 12 * 1.9),
    (100.0, 2.1, 2.1 / 50, 100.0 + 12 * 2.1),
    (1.5, 0.5, 1.5 / 50, 1.5 + 12 * 0.5),
    # a slow ramp on a fast net: the span is 1% of the ramp, just past and just under the Elmore delay
    (1000.0, 9.9, 10.0 / 50, 1000.0 + 12 * 9.9),
    (1000.0, 10.1, 10.1 / 50, 1000.0 + 12 * 10.1),
    (2500.0, 0.4, 25.0 / 50, 2500.0 + 12 * 0.4),
])
def test_step_rule(full, largest, step, stop):
    assert decks.step_rule(full, largest) == (pytest.approx(step), pytest.approx(stop))


def test_make_point(header):
    rising = decks.make_point(header, 200, "rise", 90.0, step_scale=0.1)
    assert rising.key == "rise200"
    assert rising.full_ramp == pytest.approx(1000.0 / 3)
    assert (rising.start, rising.end) == (0.0, 1.8)
    assert (rising.slew_first, rising.slew_second) == (pytest.approx(0.36), pytest.approx(1.44))
    assert rising.step == pytest.approx(90.0 / 50 / 10)
    assert rising.stop == pytest.approx(1000.0 / 3 + 12 * 90.0)

    falling = decks.make_point(header, 200, "fall", 90.0)
    assert falling.key == "fall200"
    assert (falling.start, falling.end) == (1.8, 0.0)
    assert (falling.slew_first, falling.slew_second) == (pytest.approx(1.44), pytest.approx(0.36))
    assert falling.input_level == falling.output_level == pytest.approx(0.9)


@pytest.mark.parametrize("transition, edge, message", [
    (200, "sideways", "edge must be rise or fall, not 'sideways'"),
    (0, "rise", "ramp transition must be positive, not 0"),
    (-20, "fall", "ramp transition must be positive, not -20"),
])
def test_make_point_rejects(header, transition, edge, message):
    with pytest.raises(decks.DeckError, match=message):
        decks.make_point(header, transition, edge, 90.0)


@pytest.mark.parametrize("net, ramps", [("met1_1mm", (20, 1500)), ("met1_100um", (200, 1500))])
def test_step_rule_against_a_ten_times_smaller_step(tmp_path, net, ramps):
    # on the 100 um wire the span of 1% of the ramp sets the step at these ramps
    from osric.layout import build_net

    tree = build_net(REPOSITORY / "nets" / "sky130hd" / f"{net}.toml", tmp_path / "build")
    header = kits.kit_header("sky130hd")
    taps = list(tree.taps)
    outputs = [next(iter(tree.sinks)), taps[len(taps) // 2]]
    largest = largest_elmore(tree)
    if net == "met1_100um":
        assert decks.make_point(header, 1500, "rise", largest).step == pytest.approx(2500 / 100 / 50)

    model = Reducer(mna.build(tree, outputs), tree.name).reduce("orthogonal", 2)
    sessions = []
    for kind, deck in (("full", decks.FullDeck(tree, outputs)), ("reduced", decks.ReducedDeck(model, outputs))):
        for name, scale in (("chosen", 1.0), ("fine", 0.1)):
            points = [decks.make_point(header, ramp, "rise", largest, step_scale=scale) for ramp in ramps]
            sessions.append(run.Session(f"{kind}/{name}", deck, outputs, points))
    measures = play(sessions, tmp_path)
    for kind in ("full", "reduced"):
        assert len(measures[f"{kind}/chosen"]) == 4
        for point, measure in measures[f"{kind}/chosen"].items():
            assert_measure(measure, measures[f"{kind}/fine"][point], relative=1e-3)


SHORT_WIRE = """\
name = "{name}"
kit = "{kit}"

[[segment]]
name = "trunk"
from = "root"
layer = "{layer}"
width_um = {width}
length_um = {length}
direction = "east"
"""


@pytest.mark.parametrize("kit_name, layer, width", [("sky130hd", "met1", 0.14), ("sg13g2", "Metal2", 0.2)])
@pytest.mark.parametrize("length", [20, 80])
def test_short_wire_draws_extracts_and_plays_back(tmp_path, kit_name, layer, width, length):
    from osric.layout import build_net

    name = f"wire_{length}um"
    spec = tmp_path / f"{name}.toml"
    spec.write_text(SHORT_WIRE.format(name=name, kit=kit_name, layer=layer, width=width, length=float(length)))
    tree = build_net(spec, tmp_path / "build")
    assert len(tree.capacitance) == 11 and len(tree.taps) == 8
    assert tree.sinks == {"sink1": f"trunk_{length}"}

    header = kits.kit_header(kit_name)
    outputs = ["tap1", "sink1"]
    largest = largest_elmore(tree)
    model = Reducer(mna.build(tree, outputs), tree.name).reduce("orthogonal", 3)
    points = [decks.make_point(header, ramp, "rise", largest) for ramp in (20, 1500)]
    sessions = [run.Session("full", decks.FullDeck(tree, outputs), outputs, points),
                run.Session("model", decks.ReducedDeck(model, outputs), outputs, points)]
    measures = play(sessions, tmp_path)

    # under a ramp far slower than the wire the 50% delay is the Elmore delay, a fraction of a ps
    walk = elmore.elmore(tree)
    for label in outputs:
        delay = walk[tree.output_node(label)]
        assert 0.001 < delay < 1.0
        for name in ("full", "model"):
            assert measures[name][("rise1500", label)].delay_ps == pytest.approx(delay, rel=0.02, abs=2e-4)
            assert measures[name][("rise20", label)].delay_ps == \
                pytest.approx(measures["full"][("rise20", label)].delay_ps, rel=1e-3, abs=1e-4)


# reduced models against a second calculation

def test_first_order_model_by_hand(tmp_path, header):
    tree = hand_tree()
    network = mna.build(tree)
    model = Reducer(network, tree.name).reduce("orthogonal", 1)

    # one pole through the root resistor into every capacitor but the root's
    tau = 0.35 * (tree.total_capacitance - tree.capacitance["in"])
    assert model.Cr[0, 0] / model.Gr[0, 0] == pytest.approx(tau, rel=1e-12)
    assert tau == pytest.approx(83.475)

    outputs = ["tap2", "sink4"]
    largest = largest_elmore(tree)
    points = [decks.make_point(header, ramp, "rise", largest) for ramp in (20, 500)]
    points.append(decks.make_point(header, 200, "fall", largest))
    measures = play([run.Session("q1", decks.ReducedDeck(model, outputs), outputs, points)], tmp_path)["q1"]

    assert len(measures) == 6
    for point in points:
        expected = reference_measure(one_pole_response(tau, point.full_ramp), header, point.full_ramp,
                                     point.full_ramp + 15 * tau)
        for label in outputs:
            assert_measure(measures[(point.key, label)], expected)


@pytest.mark.parametrize("q", [2, 3])
def test_higher_order_model_against_integration(tmp_path, header, q):
    tree = hand_tree()
    network = mna.build(tree)
    model = Reducer(network, tree.name).reduce("orthogonal", q)
    assert model.usable

    outputs = ["tap1", "sink4"]
    largest = largest_elmore(tree)
    points = [decks.make_point(header, ramp, "rise", largest) for ramp in (20, 500)]
    measures = play([run.Session("model", decks.ReducedDeck(model, outputs), outputs, points)], tmp_path)["model"]

    assert_integrated(measures, model, network.outputs, outputs, points, header)


def assert_integrated(measures, model, names, outputs, points, header):
    """Measures of each point and output against an integration of the model's equations."""
    slowest = 1 / np.min(np.abs(scipy.linalg.eigvals(-model.Gr, model.Cr)))
    for point in points:
        stop = point.full_ramp + 15 * slowest
        states = model_states(model, point.full_ramp, stop)
        for label in outputs:
            weights = model.Lr[:, names.index(label)]
            expected = reference_measure(lambda time: weights @ states(time), header, point.full_ramp, stop)
            assert_measure(measures[(point.key, label)], expected)


def test_sink_on_an_inner_node_plays_back(tmp_path, header):
    tree = RCTree.read(CASES / "inner_sink_tree.json")
    network = mna.build(tree)
    outputs = ["sink1", "sink3"]
    largest = largest_elmore(tree)
    model = Reducer(network, tree.name).reduce("orthogonal", 2)
    points = [decks.make_point(header, ramp, "rise", largest) for ramp in (20, 500)]
    sessions = [run.Session("full", decks.FullDeck(tree, outputs), outputs, points),
                run.Session("model", decks.ReducedDeck(model, outputs), outputs, points)]
    measures = play(sessions, tmp_path)

    # the whole network integrated as a model of full order
    whole = dataclasses.replace(model, Gr=network.G.toarray(), Cr=network.C.toarray(), Br=network.B,
                                Lr=network.L)
    assert_integrated(measures["full"], whole, network.outputs, outputs, points, header)
    assert_integrated(measures["model"], model, network.outputs, outputs, points, header)


def test_reduced_deck_checks_dc_gain():
    tree = hand_tree()
    model = Reducer(mna.build(tree), tree.name).reduce("orthogonal", 2)
    decks.ReducedDeck(dataclasses.replace(model, Br=model.Br * (1 + 0.9e-6)), ["sink1"])
    with pytest.raises(decks.DeckError, match=r"hand_tree orthogonal q=2: DC gain is off 1 by 1.1e-06"):
        decks.ReducedDeck(dataclasses.replace(model, Br=model.Br * (1 + 1.1e-6)), ["sink1"])
    with pytest.raises(decks.DeckError, match=r"q=2: model is not usable \(Cr is singular\)"):
        decks.ReducedDeck(dataclasses.replace(model, breakdown=True, note="Cr is singular"), ["sink1"])


# full network against a hand calculation

def test_single_rc_by_hand(tmp_path, header):
    resistance, capacitance = 1.25, 40.0
    tau = resistance * capacitance
    tree = single_rc(resistance, capacitance)
    derated = dataclasses.replace(header, slew_derate=0.5)
    points = [decks.make_point(header, ramp, "rise", tau) for ramp in (20, 200, 1500)]
    points.append(decks.make_point(header, 200, "fall", tau))
    points.append(decks.make_point(derated, 100, "rise", tau))
    measures = play([run.Session("full", decks.FullDeck(tree, ["sink1"]), ["sink1"], points)], tmp_path)["full"]

    for point, source in zip(points, [header] * 4 + [derated]):
        expected = reference_measure(one_pole_response(tau, point.full_ramp), source, point.full_ramp,
                                     point.full_ramp + 15 * tau)
        assert_measure(measures[(point.key, "sink1")], expected)

    # the derated ramp is 100 ps x 0.5 / 0.6 long, and its 20-80% time is reported doubled
    assert points[-1].full_ramp == pytest.approx(250.0 / 3)

    falling = measures[("fall200", "sink1")]
    rising = measures[("rise200", "sink1")]
    assert falling.delay_ps > 0 and falling.slew_ps > 0
    assert falling.delay_ps == pytest.approx(rising.delay_ps, rel=1e-3)
    assert compare.mirror_error(measures) < 1e-3


@pytest.mark.parametrize("labels", [("sink1", "tap1"), ("tap1", "sink1")])
def test_mirror_error_by_hand(labels):
    runs = {
        "sink1": (Measure(100.0, 200.0), Measure(101.0, 200.0)),
        "tap1": (Measure(50.0, 80.0), Measure(50.0, 78.0)),
    }
    full = {("rise20", "tap1"): Measure(1.0, 1.0)}
    for label in labels:
        full[("fall200", label)] = runs[label][1]
        full[("rise200", label)] = runs[label][0]
    assert compare.mirror_error(full) == pytest.approx(0.025)
    with pytest.raises(ValueError, match="no falling run at 500 ps to check the mirror against"):
        compare.mirror_error(full, transition=500.0)


# bound ratio

@pytest.mark.parametrize("model, full, ratio", [
    (104.0, 100.0, 0.8),
    (96.0, 100.0, 0.8),
    (12.5, 10.0, 1.25),
    (7.5, 10.0, 1.25),
    (12.0, 10.0, 1.0),
    (12.0 + 2e-9, 10.0, 1.0 + 1e-9),
    (143.5, 140.0, 0.5),
    (-104.0, -100.0, 0.8),
])
def test_bound_ratio(model, full, ratio):
    assert compare.bound_ratio(model, full) == pytest.approx(ratio, rel=1e-12)


def test_bound_ratio_limit():
    assert compare.bound_ratio(12.0, 10.0) <= 1
    assert compare.bound_ratio(12.0 + 2e-9, 10.0) > 1
    assert compare.bound_ratio(105.0, 100.0) <= 1
    assert compare.bound_ratio(105.0 + 1e-7, 100.0) > 1


@pytest.mark.parametrize("model, full", [(math.nan, 100.0), (100.0, math.inf), (-math.inf, 1.0)])
def test_bound_ratio_rejects_non_finite(model, full):
    with pytest.raises(ValueError, match="non-finite value .* in a bound ratio"):
        compare.bound_ratio(model, full)


# seen and unseen points

def test_point_sets():
    taps = [f"tap{number}" for number in range(1, 9)]
    seen, unseen = compare.point_sets(taps, ["sink1", "sink2"])
    seen_outputs = ["sink1", "sink2", "tap1", "tap3", "tap5", "tap7"]
    even = ["tap2", "tap4", "tap6", "tap8"]
    assert len(seen) == len(set(seen)) == 12
    assert set(seen) == {(ramp, label) for ramp in (20.0, 200.0) for label in seen_outputs}
    assert len(unseen) == len(set(unseen)) == 26
    assert set(unseen) == ({(ramp, label) for ramp in (50.0, 500.0, 1500.0) for label in ["sink1", "sink2"] + even}
                           | {(ramp, label) for ramp in (20.0, 200.0) for label in even})
    assert not set(seen) & set(unseen)


@pytest.mark.parametrize("label", ["tapA", "tap", "sink1", "tap1b", "tap1x2"])
def test_point_sets_rejects_tap_name(label):
    with pytest.raises(ValueError, match=f"tap name '{label}' does not end in its number"):
        compare.point_sets(["tap1", label], ["sink1"])


# choice of order

SEEN, UNSEEN = compare.point_sets(["tap1", "tap2"], ["sink1"])
FULL = {(compare.rise_key(ramp), label): Measure(100.0, 150.0)
        for ramp in compare.RAMPS for label in ("tap1", "tap2", "sink1")}


def model_measures(points, delay_ratio, slew_ratio=None, leave_out=()):
    """Model measures that sit at the given bound ratios against FULL (bounds 5 ps and 7.5 ps)."""
    slew_ratio = delay_ratio if slew_ratio is None else slew_ratio
    return {point: Measure(100.0 + 5.0 * delay_ratio, 150.0 - 7.5 * slew_ratio)
            for point in points if point not in leave_out}


def test_choose_least_order():
    by_order = {q: model_measures(SEEN + UNSEEN, ratio) for q, ratio in ((3, 0.2), (2, 0.9), (1, 1.2))}
    choice = compare.choose_order("net", "orthogonal", SEEN, UNSEEN, FULL, by_order)
    assert choice.order == 2
    assert choice.seen.worst == pytest.approx(0.9)
    assert choice.miss is None
    assert choice.delay_ratio == pytest.approx(0.9)


def test_choose_order_at_limit():
    by_order = {1: model_measures(SEEN + UNSEEN, 1.0), 2: model_measures(SEEN + UNSEEN, 0.5)}
    assert compare.choose_order("net", "ginv", SEEN, UNSEEN, FULL, by_order).order == 1
    by_order[1] = model_measures(SEEN + UNSEEN, 1.0 + 1e-9)
    assert compare.choose_order("net", "ginv", SEEN, UNSEEN, FULL, by_order).order == 2


def test_missing_seen_point_blocks_order():
    by_order = {1: model_measures(SEEN + UNSEEN, 0.1, leave_out=[(200.0, "tap1")]),
                2: model_measures(SEEN + UNSEEN, 0.5)}
    choice = compare.choose_order("net", "oblique", SEEN, UNSEEN, FULL, by_order)
    assert choice.order == 2
    assert choice.best_order == 2


def test_unseen_output_without_model_is_a_miss():
    without_tap2 = [point for point in UNSEEN if point[1] == "tap2"]
    by_order = {1: model_measures(SEEN + UNSEEN, 0.3, leave_out=without_tap2)}
    choice = compare.choose_order("net", "oblique", SEEN, UNSEEN, FULL, by_order)
    assert choice.order == 1
    assert choice.miss == "no usable model at q=1 for unseen output(s) tap2"
    assert choice.delay_ratio == math.inf
    assert choice.slew_ratio == math.inf


def test_unseen_points_outside_bound_are_a_miss():
    measures = model_measures(SEEN, 0.3)
    measures.update(model_measures(UNSEEN, 0.4, 1.6))
    choice = compare.choose_order("net", "orthogonal", SEEN, UNSEEN, FULL, {1: measures})
    assert choice.order == 1
    assert choice.miss == "unseen points miss at q=1"
    assert choice.delay_ratio == pytest.approx(0.4)
    assert choice.slew_ratio == pytest.approx(1.6)


@pytest.mark.parametrize("ratios, best", [((3.0, 1.5, 2.0), 2), ((1.5, 3.0, 2.0), 1)])
def test_no_order_meets_reports_best(ratios, best):
    by_order = {q: model_measures(SEEN + UNSEEN, ratio) for q, ratio in enumerate(ratios, 1)}
    choice = compare.choose_order("net", "ginv", SEEN, UNSEEN, FULL, by_order)
    assert choice.order is None
    assert choice.best_order == best
    assert choice.miss == "no order up to 12 meets the seen points"
    assert choice.delay_ratio == pytest.approx(1.5)
    assert choice.slew_ratio == pytest.approx(1.5)


def test_no_complete_order_reports_infinity():
    by_order = {1: model_measures(SEEN, 0.1, leave_out=[(20.0, "sink1")])}
    choice = compare.choose_order("net", "ginv", SEEN, UNSEEN, FULL, by_order)
    assert choice.order is None and choice.best_order is None
    assert choice.delay_ratio == choice.slew_ratio == math.inf


@pytest.mark.parametrize("first, second", [
    (((20.0, "sink1"), 0.3, 0.7), ((200.0, "tap1"), 0.6, 0.2)),
    (((200.0, "tap1"), 0.6, 0.2), ((20.0, "sink1"), 0.3, 0.7)),
])
def test_ratios_keep_worst_and_where(first, second):
    ratios = compare.Ratios()
    ratios.add(*first)
    ratios.add(*second)
    assert (ratios.delay, ratios.delay_at) == (0.6, (200.0, "tap1"))
    assert (ratios.slew, ratios.slew_at) == (0.7, (20.0, "sink1"))
    assert ratios.worst == 0.7


@pytest.mark.parametrize("points", [[(20.0, "sink1"), (200.0, "tap1")], [(200.0, "tap1"), (20.0, "sink1")]])
def test_worst_ratios_in_both_orders(points):
    measures = {(20.0, "sink1"): Measure(103.0, 150.0), (200.0, "tap1"): Measure(101.0, 159.0)}
    ratios = compare.worst_ratios(points, FULL, measures)
    assert (ratios.delay, ratios.delay_at) == (pytest.approx(0.6), (20.0, "sink1"))
    assert (ratios.slew, ratios.slew_at) == (pytest.approx(1.2), (200.0, "tap1"))
    assert ratios.complete


# worst figure of a bench

@pytest.mark.parametrize("least, offers, value, where", [
    (False, [(3.0, "a"), (5.0, "b")], 5.0, "b"),
    (False, [(5.0, "b"), (3.0, "a")], 5.0, "b"),
    (True, [(3.0, "a"), (5.0, "b")], 3.0, "a"),
    (True, [(5.0, "b"), (3.0, "a")], 3.0, "a"),
    (False, [(None, "x"), (-2.0, "a"), (None, "y"), (-4.0, "b")], -2.0, "a"),
    (True, [(None, "x"), (-2.0, "a"), (None, "y"), (-4.0, "b")], -4.0, "b"),
])
def test_worst(least, offers, value, where):
    worst = Worst(least=least)
    for offered, label in offers:
        worst.offer(offered, label)
    assert (worst.value, worst.where) == (value, where)


def test_worst_of_nothing():
    worst = Worst()
    worst.offer(None, "x")
    assert (worst.value, worst.where) == (None, "")


# listed misses

def test_listed_misses():
    listed = read_listed_misses(CASES / "playback_pending", "sky130hd")
    assert listed == {
        ("met1_5mm", "oblique"): "oblique model for the far tap breaks down at q=4",
        ("hand_tree", "ginv"): "slew at the 1500 ps ramp is off by 6%",
    }


def test_listed_misses_other_kit(tmp_path):
    # a row of the other kit is not used, but its method is still checked
    path = tmp_path / "pending"
    path.write_text((CASES / "playback_pending").read_text() + "osric:miss:sg13g2/hand_tree/krylov other kit\n")
    assert read_listed_misses(CASES / "playback_pending", "sg13g2") == {
        ("hand_tree", "orthogonal"): "other kit, must be ignored"}
    for kit_name in ("sky130hd", "sg13g2"):
        with pytest.raises(BenchError, match=r"pending:7: unknown method 'krylov'"):
            read_listed_misses(path, kit_name)


def test_listed_misses_twice(tmp_path):
    path = tmp_path / "pending"
    path.write_text("osric:miss:sky130hd/hand_tree/ginv first\nosric:miss:sky130hd/hand_tree/ginv second\n")
    with pytest.raises(BenchError, match=r"pending:2: osric:miss:sky130hd/hand_tree/ginv is listed twice"):
        read_listed_misses(path, "sky130hd")


@pytest.mark.parametrize("row, message", [
    ("osric:miss:sky130hd/met1_1mm reason", r"pending:3: miss key 'osric:miss:sky130hd/met1_1mm' is not osric:miss:KIT/NET/METHOD"),
    ("osric:miss:sky130hd/met1_1mm/ginv/extra reason", "pending:3: miss key"),
    ("osric:miss:/met1_1mm/ginv reason", "pending:3: miss key"),
    ("osric:miss:sky130hd/met1_1mm/arnoldi reason", r"pending:3: unknown method 'arnoldi'"),
])
def test_listed_misses_rejects(tmp_path, row, message):
    path = tmp_path / "pending"
    path.write_text(f"# pending\nosric:miss:sky130hd/hand_tree/ginv fine\n{row}\n")
    with pytest.raises(BenchError, match=message) as caught:
        read_listed_misses(path, "sky130hd")
    assert str(path) in str(caught.value)


def test_listed_misses_without_file(tmp_path):
    assert read_listed_misses(tmp_path / "pending", "sky130hd") == {}


# result cache

def cache_files(folder):
    if not folder.exists():
        return []
    return sorted(path.relative_to(folder) for path in folder.rglob("*") if path.is_file())


def test_failed_run_stores_nothing(tmp_path, header):
    tree = single_rc(1.0, 1000.0)
    # the second ramp stops long before the 1 ns wire reaches half swing
    points = [decks.make_point(header, 20, "rise", 1000.0), decks.make_point(header, 200, "rise", 1e-3)]
    session = run.Session("single_rc/full", decks.FullDeck(tree, ["sink1"]), ["sink1"], points)
    with pytest.raises(SpiceError, match=r"session single_rc/full: ngspice reported: .*d2_1.* failed!"):
        play([session], tmp_path)
    assert cache_files(tmp_path / "cache") == []


def test_cache_is_hit_on_second_run(tmp_path, header):
    tree = single_rc(1.0, 30.0)
    deck = decks.FullDeck(tree, ["sink1"])
    sessions = [
        run.Session("ramps", deck, ["sink1"], [decks.make_point(header, ramp, "rise", 30.0) for ramp in (20, 200)]),
        run.Session("mirror", deck, ["sink1"], [decks.make_point(header, 200, "fall", 30.0)]),
    ]
    first = play(sessions, tmp_path)
    stored = cache_files(tmp_path / "cache")

    version = run.ngspice_version()
    keys = {decks.deck_hash(session.deck.render([point]), version)
            for session in sessions for point in session.points}
    assert {path.stem for path in stored} == keys
    assert all(path.suffix == ".json" and path.parent.name == path.stem[:2] for path in stored)

    shutil.rmtree(tmp_path / "run")
    second = play(sessions, tmp_path)
    assert second == first
    assert cache_files(tmp_path / "cache") == stored
    assert not (tmp_path / "run").exists()


# missing tools

def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    run.ngspice_version.cache_clear()
    try:
        with pytest.raises(SpiceError, match="ngspice is not on PATH"):
            run.ngspice_version()
    finally:
        run.ngspice_version.cache_clear()


def test_elmore_error_on_branch_without_capacitance():
    from osric.benches.wires import elmore_error

    tree = RCTree(name="bare_branch", root="in", capacitance={"in": 0.0, "a": 0.0, "b": 0.0, "c": 5.0},
                  resistors=[("in", "a", 1.0), ("a", "b", 2.0), ("in", "c", 3.0)], sinks={"sink1": "b", "sink2": "c"})
    error, walk = elmore_error(tree, mna.build(tree))
    assert walk["b"] == 0.0
    assert walk["c"] == pytest.approx(15.0)
    assert error < 1e-12


# oblique models of one order in one session

def test_grouped_oblique_models_measure_as_alone(tmp_path, header):
    tree = hand_tree()
    reducer = Reducer(mna.build(tree), tree.name)
    targets = ["sink1", "sink4"]
    alone = [decks.ReducedDeck(reducer.reduce("oblique", 2, target=target), [target]) for target in targets]
    points = [decks.make_point(header, ramp, "rise", largest_elmore(tree)) for ramp in (20, 200)]
    sessions = [run.Session(target, deck, [target], points) for target, deck in zip(targets, alone)]
    sessions.append(run.Session("group", decks.ReducedDeck.group(alone), targets, points))
    measures = play(sessions, tmp_path)
    assert len(measures["group"]) == 4
    for (key, label), measure in measures["group"].items():
        assert_measure(measure, measures[label][(key, label)], relative=1e-3)


def test_group_refuses_mixed_orders_and_twice_measured_outputs():
    tree = hand_tree()
    reducer = Reducer(mna.build(tree), tree.name)
    second = decks.ReducedDeck(reducer.reduce("oblique", 2, target="sink1"), ["sink1"])
    third = decks.ReducedDeck(reducer.reduce("oblique", 3, target="sink4"), ["sink4"])
    with pytest.raises(decks.DeckError, match="models of one net, method and order"):
        decks.ReducedDeck.group([second, third])
    with pytest.raises(decks.DeckError, match="output sink1 is measured twice"):
        decks.ReducedDeck.group([second, second])


# unreadable cache entries

BAD_ENTRIES = {
    "garbled": "garbage{",
    "empty": "",
    "missing output": '{"tap1": [1.0, 2.0]}',
    "unknown output": '{"sink1": [1.0, 2.0], "sink9": [1.0, 2.0]}',
    "not finite": '{"sink1": [NaN, 2.0]}',
    "one number": '{"sink1": [1.0]}',
    "text value": '{"sink1": ["1.0", 2.0]}',
    "not an object": '[[1.0, 2.0]]',
}


@pytest.mark.parametrize("content", BAD_ENTRIES.values(), ids=BAD_ENTRIES.keys())
def test_unreadable_cache_entry_is_removed(tmp_path, capsys, content):
    cache = run.Cache(tmp_path)
    good = "ab" + "0" * 62
    cache.put(good, {"sink1": Measure(3.0, 4.0)})
    kept = (tmp_path / "ab" / f"{good}.json").read_bytes()
    bad = "cd" + "0" * 62
    path = tmp_path / "cd" / f"{bad}.json"
    path.parent.mkdir()
    path.write_text(content)

    assert cache.get(bad, ["sink1"]) is None
    assert not path.exists()
    message = capsys.readouterr().err
    assert str(path) in message and "removed, the point runs again" in message
    assert cache.get(good, ["sink1"]) == {"sink1": Measure(3.0, 4.0)}
    assert (tmp_path / "ab" / f"{good}.json").read_bytes() == kept


def test_missing_cache_entry_is_silent(tmp_path, capsys):
    assert run.Cache(tmp_path).get("ef" + "0" * 62, ["sink1"]) is None
    assert capsys.readouterr().err == ""


def test_bench_runs_again_over_unreadable_entries(tmp_path, header, capsys):
    from osric.benches.wires import bench_net, net_summary

    def bench(build):
        checks = {"elmore": Worst(), "moments": Worst(), "psd": Worst(least=True), "mirror": Worst()}
        result = bench_net(hand_tree(), header, 2, build, checks)
        summary = net_summary(result)
        del summary["seconds"]
        return summary, {name: (check.value, check.where) for name, check in checks.items()}

    clean = bench(tmp_path / "clean")
    entries = cache_files(tmp_path / "clean" / "cache")
    stored = {path: (tmp_path / "clean" / "cache" / path).read_bytes() for path in entries}
    damaged = dict(zip(entries[:3], ["garbage{", "", '{"tap1": [1.0, 2.0]}']))
    for path, content in damaged.items():
        (tmp_path / "clean" / "cache" / path).write_text(content)
    capsys.readouterr()

    again = bench(tmp_path / "clean")
    assert again == clean
    message = capsys.readouterr().err
    for path in damaged:
        assert str(tmp_path / "clean" / "cache" / path) in message
    assert cache_files(tmp_path / "clean" / "cache") == entries
    for path in entries:
        assert (tmp_path / "clean" / "cache" / path).read_bytes() == stored[path]


# models too slow for the playback window

def ramp_point(full_ramp, stop, vdd=1.8):
    return decks.Point(transition_ps=0.6 * full_ramp, edge="rise", vdd=vdd, full_ramp=full_ramp,
                       input_level=0.5 * vdd, output_level=0.5 * vdd, slew_first=0.2 * vdd,
                       slew_second=0.8 * vdd, slew_derate=1.0, step=1.0, stop=stop)


def one_pole(tau):
    model = ReducedModel(net="pole", method="ginv", requested=1, Gr=np.eye(1), Cr=np.array([[tau]]),
                         Br=np.ones(1), Lr=np.ones((1, 1)), outputs=["sink1"], time_constant=tau)
    return check(model, model.moments(2))


@pytest.mark.parametrize("factor, late", [(1.001, True), (0.999, False)])
def test_one_pole_that_ends_the_window_short_of_the_slew_level(factor, late):
    # after a ramp of T the output is 1 - (tau / T) (e^(T / tau) - 1) e^(-t / tau); the tau at
    # which it is 0.8 at the stop time is found by bisection on that formula
    ramp, stop = 100.0, 1000.0

    def share(tau):
        return 1 - tau / ramp * (np.exp(ramp / tau) - 1) * np.exp(-stop / tau)

    low, high = 10.0, 10000.0
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if share(middle) > 0.8 else (low, middle)
    tau = low * factor
    why = decks.unsettled(one_pole(tau), ["sink1"], [ramp_point(ramp, stop)])
    if late:
        assert why.startswith(f"sink1 reaches {share(tau):.3g} of its swing by the stop time of the rise60 ramp")
        assert why.endswith("short of the 0.8 it is measured at")
    else:
        assert why is None


def test_every_point_must_settle():
    # the slow ramp's point alone is late, and either order of the points finds it
    model = one_pole(200.0)
    quick, slow = ramp_point(100.0, 2500.0), ramp_point(500.0, 500.0)
    for points in ([quick, slow], [slow, quick]):
        assert "rise300 ramp" in decks.unsettled(model, ["sink1"], points)
    assert decks.unsettled(model, ["sink1"], [quick]) is None
