"""ngspice decks for the full RC network and for reduced models."""

import hashlib
from dataclasses import dataclass

import jinja2
import numpy as np
import scipy.linalg

STEPS_PER_SPAN = 50
STOP_ELMORE_MULTIPLE = 12
STEP_FLOOR_PS = 2.0
STEP_FLOOR_RAMP_SHARE = 0.01
DC_GAIN_LIMIT = 1e-6


class DeckError(ValueError):
    pass


def spice_number(value):
    value = float(value)
    if not np.isfinite(value):
        raise DeckError(f"non-finite number {value!r} in a deck")
    return repr(value)


_environment = jinja2.Environment(
    loader=jinja2.PackageLoader("osric.spice", "templates"),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
)
_environment.filters["num"] = spice_number


@dataclass(frozen=True)
class Point:
    """One ramp of one session: Liberty transition, edge, and the levels measured."""

    transition_ps: float
    edge: str
    vdd: float
    full_ramp: float
    input_level: float
    output_level: float
    slew_first: float
    slew_second: float
    slew_derate: float
    step: float
    stop: float

    @property
    def key(self):
        return f"{self.edge}{self.transition_ps:g}"

    @property
    def sense(self):
        return "rise" if self.edge == "rise" else "fall"

    @property
    def start(self):
        return 0.0 if self.edge == "rise" else self.vdd

    @property
    def end(self):
        return self.vdd if self.edge == "rise" else 0.0


def step_rule(full_ramp_ps, largest_elmore_ps):
    """Maximum step and stop time in ps for one ramp."""
    # On a net much faster than a slow ramp the output follows the input in a straight line, so a
    # span of 1% of the ramp keeps such a point to about 5,000 steps with no change in the measures.
    floor = max(STEP_FLOOR_PS, STEP_FLOOR_RAMP_SHARE * full_ramp_ps)
    span = min(full_ramp_ps, max(largest_elmore_ps, floor))
    return span / STEPS_PER_SPAN, full_ramp_ps + STOP_ELMORE_MULTIPLE * largest_elmore_ps


def make_point(header, transition_ps, edge, largest_elmore_ps, step_scale=1.0):
    if edge not in ("rise", "fall"):
        raise DeckError(f"edge must be rise or fall, not {edge!r}")
    if not transition_ps > 0:
        raise DeckError(f"ramp transition must be positive, not {transition_ps}")
    vdd = header.nom_voltage
    if edge == "rise":
        full = header.full_ramp_ps(transition_ps)
        levels = (header.input_threshold_rise, header.output_threshold_rise,
                  header.slew_lower_rise, header.slew_upper_rise)
    else:
        full = header.full_ramp_fall_ps(transition_ps)
        # a falling output passes the upper threshold first
        levels = (header.input_threshold_fall, header.output_threshold_fall,
                  header.slew_upper_fall, header.slew_lower_fall)
    step, stop = step_rule(full, largest_elmore_ps)
    return Point(
        transition_ps=float(transition_ps), edge=edge, vdd=vdd, full_ramp=full,
        input_level=levels[0] * vdd, output_level=levels[1] * vdd,
        slew_first=levels[2] * vdd, slew_second=levels[3] * vdd,
        slew_derate=header.slew_derate, step=step * step_scale, stop=stop,
    )


def _node_names(tree):
    names = {tree.root: "in"}
    for index, node in enumerate(node for node in tree.capacitance if node != tree.root):
        names[node] = f"n{index}"
    return names


def full_deck(tree, outputs, points):
    """Deck of the whole RC tree, measuring the named taps and sinks."""
    names = _node_names(tree)
    resistors = [(index, names[a], names[b], value) for index, (a, b, value) in enumerate(tree.resistors)]
    capacitors = [(index, names[node], value) for index, (node, value) in enumerate(tree.capacitance.items()) if value > 0]
    measured = [(label, names[tree.output_node(label)]) for label in outputs]
    return _environment.get_template("full.sp.j2").render(
        net=tree.name, resistors=resistors, capacitors=capacitors, measured=measured, points=points)


def state_scales(Ar, br):
    """Peak of each state over a unit step, so that every state node swings about 1 V."""
    steady = -np.linalg.solve(Ar, br)
    poles, vectors = np.linalg.eig(Ar)
    rates = np.abs(poles)
    times = np.geomspace(0.01 / rates.max(), 20.0 / rates.min(), 400)
    if np.linalg.cond(vectors) < 1e8:
        weights = np.linalg.solve(vectors, steady.astype(complex))
        decay = np.exp(np.outer(poles, times)) * weights[:, np.newaxis]
        states = steady[:, np.newaxis] - (vectors @ decay).real
    else:
        # a defective Ar has no eigenvector basis, so take the matrix exponential at each time
        states = np.column_stack([steady - scipy.linalg.expm(Ar * time) @ steady for time in times])
    peak = np.maximum(np.abs(states).max(axis=1), np.abs(steady))
    floor = 1e-9 * peak.max() if peak.max() > 0 else 1.0
    return np.maximum(peak, floor)


def unsettled(model, outputs, points):
    """Why the model cannot be measured at these points, or None.

    The model's own response to each ramp is taken at the point's stop time from its matrices.
    An output that has not yet passed the last level the point measures never crosses it in the
    run either, and ngspice would fail that measure, so such a model is left out before playback.
    """
    Ar, br = model.state_space()
    size = len(br)
    columns = [model.outputs.index(label) for label in outputs]
    steady = -np.linalg.solve(Ar, br)
    for point in points:
        # ramp of the input from 0 to 1 over the full ramp time, as a state of its own
        ramp = np.zeros((size + 2, size + 2))
        ramp[:size, :size] = Ar
        ramp[:size, size] = br
        ramp[size, size + 1] = 1.0 / point.full_ramp
        start = np.zeros(size + 2)
        start[size + 1] = 1.0
        at_ramp_end = (scipy.linalg.expm(ramp * point.full_ramp) @ start)[:size]
        decay = scipy.linalg.expm(Ar * (point.stop - point.full_ramp))
        at_stop = steady + decay @ (at_ramp_end - steady)
        share = model.Lr[:, columns].T @ at_stop
        needed = max(abs(level - point.start) for level in (point.output_level, point.slew_first, point.slew_second))
        needed /= point.vdd
        for label, value in zip(outputs, share):
            if not value > needed:
                return (f"{label} reaches {value:.3g} of its swing by the stop time of the {point.key} ramp "
                        f"({point.stop:.4g} ps), short of the {needed:g} it is measured at")
    return None


class ReducedDeck:
    """A ReducedModel written as controlled sources, measuring only the named outputs."""

    def __init__(self, model, outputs):
        self.models = [_reduced_values(model, outputs)]
        self.values = _group_values(self.models)

    @classmethod
    def group(cls, decks):
        """One deck of several models of one net, method and order, each measuring its own outputs.

        The models share the time steps of one ngspice run, which costs a fraction of a run each
        for the small models of the oblique method.
        """
        deck = cls.__new__(cls)
        deck.models = [model for item in decks for model in item.models]
        deck.values = _group_values(deck.models)
        return deck

    def render(self, points):
        return _environment.get_template("reduced.sp.j2").render(points=points, **self.values)


class FullDeck:
    """The whole RC tree, measuring the named taps and sinks."""

    def __init__(self, tree, outputs):
        self.tree = tree
        self.outputs = list(outputs)

    def render(self, points):
        return full_deck(self.tree, self.outputs, points)


def _reduced_values(model, outputs):
    if not model.usable:
        raise DeckError(f"{model.net} {model.method} q={model.requested}: model is not usable ({model.note})")
    Ar, br = model.state_space()
    columns = [model.outputs.index(label) for label in outputs]
    gains = model.Lr[:, columns].T @ np.linalg.solve(model.Gr, model.Br)
    worst = float(np.max(np.abs(gains - 1.0)))
    if not worst <= DC_GAIN_LIMIT:
        raise DeckError(f"{model.net} {model.method} q={model.requested}: DC gain is off 1 by {worst:.3g}")

    # z = S w, with w the state node voltages
    scale = state_scales(Ar, br)
    Aw = Ar * scale[np.newaxis, :] / scale[:, np.newaxis]
    bw = br / scale
    Lw = model.Lr[:, columns] * scale[:, np.newaxis]

    states = []
    for row in range(len(scale)):
        couplings = [(column, Aw[row, column]) for column in range(len(scale)) if Aw[row, column] != 0]
        states.append({"index": row, "couplings": couplings, "input": bw[row]})
    rendered_outputs = []
    for position, label in enumerate(outputs):
        weights = [(column, Lw[column, position]) for column in range(len(scale)) if Lw[column, position] != 0]
        rendered_outputs.append({"position": position, "label": label, "weights": weights})
    return dict(net=model.net, method=model.method, order=model.order, requested=model.requested,
                target=model.target, states=states, outputs=rendered_outputs)


def _group_values(models):
    """Template values of one or more models; a lone model keeps its plain node names."""
    first = models[0]
    for model in models[1:]:
        if (model["net"], model["method"], model["requested"]) != (first["net"], first["method"], first["requested"]):
            raise DeckError(f"a deck holds models of one net, method and order, not {model['net']} "
                            f"{model['method']} q={model['requested']} beside {first['net']} "
                            f"{first['method']} q={first['requested']}")
    rendered, measured = [], []
    for number, model in enumerate(models):
        suffix = "" if len(models) == 1 else f"_m{number}"
        outputs = [{"name": f"y{item['position']}{suffix}", "weights": item["weights"]} for item in model["outputs"]]
        measured += [(item["label"], f"y{item['position']}{suffix}") for item in model["outputs"]]
        rendered.append(dict(model, suffix=suffix, outputs=outputs))
    labels = [label for label, _ in measured]
    twice = sorted({label for label in labels if labels.count(label) > 1})
    if twice:
        raise DeckError(f"{first['net']} {first['method']} q={first['requested']}: output {twice[0]} is measured twice")
    return dict(net=first["net"], method=first["method"],
                order=first["order"] if len(models) == 1 else first["requested"],
                targets=[model["target"] for model in models if model["target"]],
                models=rendered, measured=measured)


def deck_hash(text, version, model_files=()):
    digest = hashlib.sha256()
    digest.update(text.encode())
    digest.update(b"\0" + version.encode())
    for path in model_files:
        digest.update(b"\0" + open(path, "rb").read())
    return digest.hexdigest()
