"""Magic resistance extraction of a drawn net, read back into an RC tree."""

import re
import time
from dataclasses import dataclass
from pathlib import Path

from ..rctree import RCTree, TreeError
from .capacitance import LayerCaps, cuts
from .draw import ROOT, LayoutError, render, run_magic, technology

CAPACITANCE_TOLERANCE = 1e-4
RESISTANCE_TOLERANCE = 0.02
WORD = re.compile(r'"[^"]*"|\S+')
EXT_KEYWORDS = {"timestamp", "version", "tech", "style", "scale", "resistclasses", "port", "node",
                "equiv", "substrate"}


@dataclass(frozen=True)
class Scale:
    """Multipliers from the scale line: values times these give milliohm and attofarad."""

    milliohm: float
    attofarad: float


@dataclass(frozen=True)
class Network:
    scale: Scale
    rnodes: dict            # name -> (x, y) in Magic internal units
    resistors: list         # (a, b, value in file units)


@dataclass(frozen=True)
class NetCapacitance:
    scale: Scale
    style: str
    net: str
    capacitance: float      # file units
    labels: frozenset
    classes: tuple          # sheet resistance of each resist class, milliohm per square
    geometry: tuple         # (area, perimeter) per resist class, in internal units


class ShapeMismatch(LayoutError):
    """Magic's network has another shape than the drawing: other nodes, or resistors elsewhere."""


class ExtractionMismatch(LayoutError):
    """Magic's network disagrees with the drawing; items are (where, Magic's value, ours, unit)."""

    def __init__(self, net, items):
        self.net = net
        self.items = list(items)
        listed = "; ".join(f"{where}: Magic {magic:.6g} {unit}, drawn {drawn:.6g} {unit}"
                           for where, magic, drawn, unit in self.items)
        super().__init__(f"net {net}: extraction check failed at {listed}")


def _lines(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LayoutError(f"{path}: no such file") from None
    for number, line in enumerate(text.splitlines(), 1):
        # Magic writes no comments, but our copies of its files begin with one
        words = WORD.findall(line)
        if words and not words[0].startswith("#"):
            yield f"{path}:{number}", words


def _unparsed(where, words):
    return LayoutError(f"{where}: unparsed line {' '.join(words)!r}")


def _quoted(where, words, word):
    if len(word) < 2 or not (word.startswith('"') and word.endswith('"')):
        raise _unparsed(where, words)
    return word[1:-1]


def _numbers(where, words, items):
    try:
        return [float(item) for item in items]
    except ValueError:
        raise _unparsed(where, words) from None


def _scale(where, words):
    if len(words) != 4:
        raise _unparsed(where, words)
    milliohm, attofarad, _ = _numbers(where, words, words[1:])
    return Scale(milliohm, attofarad)


def read_res_ext(path):
    """The rnode and resist lines that extresist writes for a net."""
    scale, rnodes, resistors = None, {}, []
    for where, words in _lines(path):
        keyword = words[0]
        if keyword == "scale":
            scale = _scale(where, words)
        elif keyword == "rnode" and len(words) == 7:
            name = _quoted(where, words, words[1])
            _, capacitance, x, y, _ = _numbers(where, words, words[2:])
            if capacitance:
                raise LayoutError(f"{where}: rnode {name} carries {capacitance} of capacitance; "
                                  f"we expect Magic to keep one lumped value per net")
            if name in rnodes:
                raise LayoutError(f"{where}: rnode {name} appears twice")
            rnodes[name] = (x, y)
        elif keyword == "resist" and len(words) == 4:
            a, b = (_quoted(where, words, word) for word in words[1:3])
            (value,) = _numbers(where, words, words[3:])
            resistors.append((a, b, value))
        else:
            raise _unparsed(where, words)
    if scale is None:
        raise LayoutError(f"{path}: no scale line")
    return Network(scale, rnodes, resistors)


def read_ext(path):
    """The one net of a flat, device-free cell: its lumped capacitance and its labels."""
    scale, style, classes, nets, labels, geometry = None, None, None, [], set(), None
    for where, words in _lines(path):
        keyword = words[0]
        if keyword not in EXT_KEYWORDS:
            raise _unparsed(where, words)
        if keyword == "scale":
            scale = _scale(where, words)
        elif keyword == "style":
            if len(words) != 2:
                raise _unparsed(where, words)
            style = words[1]
        elif keyword == "resistclasses":
            classes = _numbers(where, words, words[1:])
        elif keyword in ("node", "substrate"):
            if classes is None or len(words) != 7 + 2 * len(classes):
                raise _unparsed(where, words)
            name = _quoted(where, words, words[1])
            numbers = _numbers(where, words, words[2:6] + words[7:])
            if keyword == "node":
                nets.append((where, name, numbers[1]))
                labels.add(name)
                pairs = numbers[4:]
                geometry = tuple((pairs[index], pairs[index + 1]) for index in range(0, len(pairs), 2))
        elif keyword == "equiv":
            if len(words) != 3:
                raise _unparsed(where, words)
            labels.update(_quoted(where, words, word) for word in words[1:])
        elif keyword == "port":
            if len(words) != 8:
                raise _unparsed(where, words)
            _quoted(where, words, words[1])
            _numbers(where, words, words[2:7])
        elif len(words) != 2:
            raise _unparsed(where, words)
    if scale is None or style is None:
        raise LayoutError(f"{path}: no scale or style line")
    if len(nets) != 1:
        raise LayoutError(f"{path}: {len(nets)} nets where the drawn wire should make exactly one")
    _, net, capacitance = nets[0]
    return NetCapacitance(scale, style, net, capacitance, frozenset(labels), tuple(classes), geometry)


def piece_capacitance_af(plan):
    """Capacitance to substrate of each piece in aF, as Magic counts it (see capacitance.py)."""
    tech = technology(plan.spec.kit)
    rectangles, layers, values = [], {}, []
    for number, piece in enumerate(plan.pieces):
        total = 0.0
        for magic_type, (area, perimeter) in piece.layers.items():
            if magic_type not in layers:
                rules = tech.rules(magic_type)
                layers[magic_type] = LayerCaps(tech.plane_order(magic_type), rules.area_af_um2,
                                               rules.perimeter_af_um)
            total += area * layers[magic_type].area_af_um2 + perimeter * layers[magic_type].perimeter_af_um
        values.append(total)
        rectangles.extend((magic_type, box, number) for magic_type, box in piece.boxes if magic_type in piece.layers)
    for number, taken in cuts(rectangles, layers, tech.side_halo_nm()).items():
        values[number] -= taken
    return values


def spread_capacitance(plan):
    """Capacitance per node in fF, each piece's share split evenly between its two ends."""
    shares = {name: 0.0 for name in plan.nodes}
    for piece, attofarad in zip(plan.pieces, piece_capacitance_af(plan)):
        shares[piece.start] += attofarad / 2000
        shares[piece.end] += attofarad / 2000
    return shares


def expected_resistance_mohm(tech, piece):
    """Sheet resistance times squares along the piece, plus one cut of each via crossed."""
    total = sum(tech.rules(magic_type).sheet_mohm * length / width for magic_type, length, width in piece.stretches)
    return total + sum(tech.contact_mohm(contact) for contact in piece.vias)


def check_layers(plan, lumped, microns_per_unit):
    """Mismatches between the drawn area and perimeter per layer and the .ext node line's."""
    tech = technology(plan.spec.kit)
    drawn = plan.layer_totals()
    total = sum(area * tech.rules(t).area_af_um2 + perimeter * tech.rules(t).perimeter_af_um
                for t, (area, perimeter) in drawn.items())
    found = {}
    for magic_type in drawn:
        index, sheet = tech.resist_class(magic_type)
        if index >= len(lumped.classes) or lumped.classes[index] != sheet:
            raise LayoutError(f"net {plan.name}: resist class {index} of the .ext file is not the "
                              f"{sheet:g} milliohm class of {magic_type}")
        found[index] = magic_type
    items = []
    for index, (area, perimeter) in enumerate(lumped.geometry):
        if index not in found:
            if area or perimeter:
                items.append((f"resist class {index}", area, 0.0, "units of area"))
            continue
        magic_type = found[index]
        rules = tech.rules(magic_type)
        magic_af = (area * microns_per_unit ** 2 * rules.area_af_um2
                    + perimeter * microns_per_unit * rules.perimeter_af_um)
        ours = drawn[magic_type]
        drawn_af = ours[0] * rules.area_af_um2 + ours[1] * rules.perimeter_af_um
        if abs(magic_af - drawn_af) > CAPACITANCE_TOLERANCE * total:
            items.append((f"layer {magic_type} area and perimeter", magic_af / 1000, drawn_af / 1000, "fF"))
    return items


def resistor_pairs(plan, network, microns_per_unit):
    """Each of Magic's resistors with its piece, as (piece, a, b, Magic's Ohm, drawn Ohm)."""
    name = plan.name
    tech = technology(plan.spec.kit)
    # Magic may write a node anywhere on the line across the rectangle that holds it, so its place
    # is only checked against the label. The stretches already start where Magic's rectangles do.
    reach = max(piece.width_nm for piece in plan.pieces) / 2 + 1000 * microns_per_unit
    for node, (x, y) in network.rnodes.items():
        planned = plan.nodes[node]
        dx = x * microns_per_unit * 1000 - planned.x_nm
        dy = y * microns_per_unit * 1000 - planned.y_nm
        if abs(dx) > reach or abs(dy) > reach:
            raise ShapeMismatch(f"net {name}: rnode {node} sits at ({x:g}, {y:g}), away from its label")

    pieces = {frozenset((piece.start, piece.end)): piece for piece in plan.pieces}
    pairs, seen = [], set()
    for a, b, value in network.resistors:
        key = frozenset((a, b))
        if key not in pieces:
            raise ShapeMismatch(f"net {name}: resistor {a} - {b} joins no two neighbouring nodes")
        if key in seen:
            raise ShapeMismatch(f"net {name}: two resistors join {a} and {b}")
        seen.add(key)
        piece = pieces[key]
        pairs.append((piece, a, b, value * network.scale.milliohm / 1000,
                      expected_resistance_mohm(tech, piece) / 1000))
    if len(seen) != len(pieces):
        lost = next(piece for key, piece in pieces.items() if key not in seen)
        raise ShapeMismatch(f"net {name}: no resistor between {lost.start} and {lost.end}")
    return pairs


def build_tree(plan, network, lumped, microns_per_unit, source="extraction"):
    """Check Magic's network against the plan and build the RC tree (kOhm, fF).

    A malformed file raises LayoutError and a network of another shape ShapeMismatch. A network
    of the planned shape whose values disagree with the drawing raises ExtractionMismatch, which
    lists every resistor and capacitance that is off with both values.
    """
    name = plan.name
    expected = set(plan.nodes)
    tech = technology(plan.spec.kit)

    # Magic writes resistance in units of rscale milliohm and capacitance in units of cscale aF
    # (the files' scale lines), and coordinates in internal units, whose size in microns comes
    # from 'cif scale out' because the lscale field follows the kit's extract lambda instead.
    total_ff = lumped.capacitance * lumped.scale.attofarad / 1000

    first_type = next(iter(plan.pieces[0].layers))
    style = tech.rules(first_type).style
    if lumped.style != style:
        raise LayoutError(f"net {name}: Magic extracted with style {lumped.style}, but the "
                          f"capacitance rules were read from style {style}")
    if lumped.net != ROOT:
        raise LayoutError(f"net {name}: the extracted net is named {lumped.net!r}, not {ROOT!r}")
    if lumped.labels != expected:
        missing = sorted(expected - lumped.labels) or sorted(lumped.labels - expected)
        raise ShapeMismatch(f"net {name}: labels on the extracted net differ from the plan at {missing[0]!r}")
    if set(network.rnodes) != expected:
        odd = sorted(expected ^ set(network.rnodes))
        raise ShapeMismatch(f"net {name}: extresist nodes differ from the labels at {odd[0]!r}")

    resistors, mismatches, worst = [], [], 0.0
    for piece, a, b, magic, drawn in resistor_pairs(plan, network, microns_per_unit):
        worst = max(worst, abs(magic - drawn) / drawn)
        if abs(magic - drawn) > RESISTANCE_TOLERANCE * drawn:
            mismatches.append((f"segment {piece.segment} resistor {piece.start} - {piece.end}", magic, drawn, "Ohm"))
        resistors.append((a, b, magic / 1000))

    capacitance = spread_capacitance(plan)
    spread = sum(capacitance.values())
    if abs(spread - total_ff) > CAPACITANCE_TOLERANCE * abs(total_ff):
        mismatches.append(("net total capacitance", total_ff, spread, "fF"))
    mismatches.extend(check_layers(plan, lumped, microns_per_unit))
    if mismatches:
        raise ExtractionMismatch(name, mismatches)
    try:
        tree = RCTree(name=name, root=ROOT, capacitance=capacitance, resistors=resistors,
                      taps=dict(plan.taps), sinks=dict(plan.sinks))
    except TreeError as error:
        raise LayoutError(f"{source}: {error}") from None

    # how close the checks came, for the bench to report
    tree.agreement = {"resistance": worst, "capacitance": abs(spread - total_ff) / abs(total_ff)}
    return tree


@dataclass(frozen=True)
class Extraction:
    tree: RCTree
    total_ff: float
    seconds: float


def extract_net(plan, folder):
    """Extract NAME.mag in folder with Magic and read the result into an RC tree."""
    folder = Path(folder)
    name = plan.name
    text = render("extract.tcl.j2", cell=name, kit=plan.spec.kit)
    started = time.perf_counter()
    markers = run_magic(plan.spec.kit, folder, "extract.tcl", text)
    try:
        microns_per_unit = float(markers.get("microns", ""))
    except ValueError:
        raise LayoutError(f"net {name}: no grid size in {folder / 'extract.log'}") from None

    network = read_res_ext(folder / f"{name}.res.ext")
    lumped = read_ext(folder / f"{name}.ext")
    tree = build_tree(plan, network, lumped, microns_per_unit, source=str(folder / f"{name}.res.ext"))
    seconds = time.perf_counter() - started
    return Extraction(tree, lumped.capacitance * lumped.scale.attofarad / 1000, seconds)
