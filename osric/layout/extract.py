"""Magic resistance extraction of a drawn net, read back into an RC tree."""

import re
import time
from dataclasses import dataclass
from pathlib import Path

from ..rctree import RCTree, TreeError
from .draw import ROOT, LayoutError, render, run_magic, technology

CAPACITANCE_TOLERANCE = 1e-4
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


def _lines(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LayoutError(f"{path}: no such file") from None
    for number, line in enumerate(text.splitlines(), 1):
        words = WORD.findall(line)
        if words:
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
    scale, style, classes, nets, labels = None, None, None, [], set()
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
    return NetCapacitance(scale, style, net, capacitance, frozenset(labels))


def spread_capacitance(plan):
    """Capacitance per node in fF, from each piece's area and fringe with half at either end."""
    tech = technology(plan.spec.kit)
    shares = {name: 0.0 for name in plan.nodes}
    for piece in plan.pieces:
        rules = tech.rules(piece.magic_type)
        attofarad = piece.area_um2 * rules.area_af_um2 + piece.perimeter_um * rules.perimeter_af_um
        shares[piece.start] += attofarad / 2000
        shares[piece.end] += attofarad / 2000
    return shares


def build_tree(plan, network, lumped, microns_per_unit, source="extraction"):
    """Check Magic's network against the plan and build the RC tree (kOhm, fF)."""
    name = plan.name
    expected = set(plan.nodes)

    # Magic writes resistance in units of rscale milliohm and capacitance in units of cscale aF
    # (the files' scale lines), and coordinates in internal units, whose size in microns comes
    # from 'cif scale out' because the lscale field follows the kit's extract lambda instead.
    ohms_to_kohm = network.scale.milliohm / 1e6
    total_ff = lumped.capacitance * lumped.scale.attofarad / 1000

    style = technology(plan.spec.kit).rules(plan.pieces[0].magic_type).style
    if lumped.style != style:
        raise LayoutError(f"net {name}: Magic extracted with style {lumped.style}, but the "
                          f"capacitance rules were read from style {style}")
    if lumped.net != ROOT:
        raise LayoutError(f"net {name}: the extracted net is named {lumped.net!r}, not {ROOT!r}")
    if lumped.labels != expected:
        missing = sorted(expected - lumped.labels) or sorted(lumped.labels - expected)
        raise LayoutError(f"net {name}: labels on the extracted net differ from the plan at {missing[0]!r}")
    if set(network.rnodes) != expected:
        odd = sorted(expected ^ set(network.rnodes))
        raise LayoutError(f"net {name}: extresist nodes differ from the labels at {odd[0]!r}")

    reach = max(piece.width_nm for piece in plan.pieces) / 2 + 1000 * microns_per_unit
    for node, (x, y) in network.rnodes.items():
        planned = plan.nodes[node]
        dx = abs(x * microns_per_unit * 1000 - planned.x_nm)
        dy = abs(y * microns_per_unit * 1000 - planned.y_nm)
        if dx > reach or dy > reach:
            raise LayoutError(f"net {name}: rnode {node} sits at ({x:g}, {y:g}), away from its label")

    pieces = {frozenset((piece.start, piece.end)): piece for piece in plan.pieces}
    resistors, seen = [], set()
    for a, b, value in network.resistors:
        key = frozenset((a, b))
        if key not in pieces:
            raise LayoutError(f"net {name}: resistor {a} - {b} joins no two neighbouring nodes")
        if key in seen:
            raise LayoutError(f"net {name}: two resistors join {a} and {b}")
        seen.add(key)
        resistors.append((a, b, value * ohms_to_kohm))
    if len(seen) != len(pieces):
        lost = next(piece for key, piece in pieces.items() if key not in seen)
        raise LayoutError(f"net {name}: no resistor between {lost.start} and {lost.end}")

    capacitance = spread_capacitance(plan)
    spread = sum(capacitance.values())
    if abs(spread - total_ff) > CAPACITANCE_TOLERANCE * abs(total_ff):
        raise LayoutError(f"net {name}: capacitance shares add up to {spread:.6g} fF, but Magic "
                          f"printed {total_ff:.6g} fF")
    try:
        return RCTree(name=name, root=ROOT, capacitance=capacitance, resistors=resistors,
                      taps=dict(plan.taps), sinks=dict(plan.sinks))
    except TreeError as error:
        raise LayoutError(f"{source}: {error}") from None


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
