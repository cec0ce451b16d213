"""Net specs, the kit's Magic technology rules, and drawing a net with Magic."""

import functools
import math
import re
import shutil
import subprocess
import time
import tomllib
from dataclasses import dataclass, replace
from decimal import Decimal
from pathlib import Path

import jinja2

from ..kits import KitError, kit, kit_path

ROOT = "root"
NODE_PITCH_NM = 10_000
SHORT_GRID_NM = 100
NODES_PER_SHORT_SEGMENT = 10
WIDTH_GRID_NM = 10
TAP_COUNT = 8
MAGIC_TIMEOUT_S = 600
DIRECTIONS = {"east": (1, 0), "north": (0, 1), "west": (-1, 0), "south": (0, -1)}
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*\Z")
NET_KEYS = {"name", "kit", "segment"}
SEGMENT_KEYS = {"name", "from", "layer", "width_um", "length_um", "direction"}
MARKER = re.compile(r"^osric (\S+)(?: (.*))?$")
TECH_WORD = re.compile(r'"[^"]*"|\S+')


class SpecError(ValueError):
    pass


class LayoutError(RuntimeError):
    pass


# Magic technology file

@dataclass(frozen=True)
class TechLine:
    path: Path
    number: int
    words: tuple

    @property
    def where(self):
        return f"{self.path}:{self.number}"


@dataclass(frozen=True)
class LayerRules:
    magic_type: str
    style: str
    sheet_mohm: float          # milliohm per square
    area_af_um2: float
    perimeter_af_um: float


def _tech_lines(path, depth=0, opened=None):
    """Lines of a tech file with its include files in place; opened collects every file read."""
    if depth > 8:
        raise LayoutError(f"{path}: include files nest too deeply")
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LayoutError(f"{path}: no such Magic tech file") from None
    if opened is not None:
        opened.append(path)
    pending, start = "", None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.rstrip()
        if not pending and line.lstrip().startswith("#"):
            continue
        if start is None:
            start = number
        if line.endswith("\\"):
            pending += line[:-1] + " "
            continue
        words = tuple(TECH_WORD.findall(pending + line))
        pending, first, start = "", start, None
        if not words:
            continue
        if words[0] == "include" and len(words) == 2:
            included = path.parent / words[1]
            if not included.exists():
                included = path.parent / f"{words[1]}.tech"
            yield from _tech_lines(included, depth + 1, opened)
            continue
        yield TechLine(path, first, words)


def _number(line, word):
    try:
        return float(word)
    except ValueError:
        raise LayoutError(f"{line.where}: expected a number, not {word!r}") from None


def _first_style(lines, section, path):
    """The first style of a section, which Magic loads by default, cut to its first variant."""
    style, variant, active, chosen = None, None, False, []
    for line in lines:
        words = line.words
        if words[0] == "style":
            if style is not None:
                break
            variants = None
            if len(words) > 2:
                if words[2] != "variants":
                    raise LayoutError(f"{line.where}: unparsed style line")
                variants = [item.strip("()") for item in "".join(words[3:]).split(",")]
            variant = variants[0] if variants else ""
            style = f"{words[1]}({variant})" if variants else words[1]
            active = True
        elif style is None:
            continue
        elif words[0] == "variants":
            listed = "".join(words[1:])
            active = listed == "*" or variant in [item.strip("()") for item in listed.split(",")]
        elif active:
            chosen.append(line)
    if style is None:
        raise LayoutError(f"{path}: the {section} section has no style")
    return style, chosen


class Technology:
    """The few rules of a Magic tech file that drawing and extraction depend on."""

    def __init__(self, path):
        self.path = Path(path)
        self.files = []          # the tech file and its include files, as read
        self.sections = {}
        section = None
        for line in _tech_lines(self.path, opened=self.files):
            if section is None:
                section = line.words[0]
                self.sections.setdefault(section, [])
            elif line.words == ("end",):
                section = None
            else:
                self.sections[section].append(line)
        for needed in ("types", "aliases", "cifoutput", "drc", "extract"):
            if needed not in self.sections:
                raise LayoutError(f"{self.path}: no {needed} section")

        self.types = {}
        self.planes = {}
        for line in self.sections["types"]:
            if len(line.words) != 2:
                raise LayoutError(f"{line.where}: unparsed types line")
            names = line.words[1].split(",")
            for name in names:
                self.types[name] = names[0]
            self.planes[names[0]] = line.words[0].lstrip("-")
        self.aliases = {}
        for line in self.sections["aliases"]:
            if len(line.words) != 2:
                raise LayoutError(f"{line.where}: unparsed aliases line")
            self.aliases[line.words[0]] = line.words[1]

    def magic_type(self, layer):
        """Magic's own name for a kit layer; kits may spell it in another case (Metal2)."""
        if layer in self.types:
            return self.types[layer]
        matches = {canonical for name, canonical in self.types.items() if name.lower() == layer.lower()}
        if len(matches) != 1:
            raise LayoutError(f"{self.path}: layer {layer!r} names no single Magic type")
        return matches.pop()

    def members(self, field, depth=0):
        """Types named by a rule's type list, aliases expanded."""
        if depth > 16:
            raise LayoutError(f"{self.path}: aliases refer to each other in a loop ({field})")
        found = set()
        for name in re.sub(r"/.*", "", field).replace("(", "").replace(")", "").split(","):
            name = name.lstrip("*")
            if name in self.aliases:
                found |= self.members(self.aliases[name], depth + 1)
            elif name in self.types:
                found.add(self.types[name])
        return found

    @functools.cached_property
    def contacts(self):
        """{frozenset of two metal types: contact type} from the contact section."""
        found = {}
        for line in self.sections.get("contact", []):
            words = line.words
            if len(words) != 3 or words[1] not in self.types or words[2] not in self.types:
                continue
            found[frozenset((self.types[words[1]], self.types[words[2]]))] = self.types.get(words[0], words[0])
        return found

    def contacts_of(self, contact):
        """The two metal types that a contact type joins."""
        for pair, name in self.contacts.items():
            if name == contact:
                return pair
        raise LayoutError(f"{self.path}: {contact} is no contact type")

    def contact_between(self, lower, upper):
        contact = self.contacts.get(frozenset((lower, upper)))
        if contact is None:
            raise LayoutError(f"{self.path}: no contact type joins {lower} and {upper}")
        return contact

    def _drc_scale(self):
        _, lines = _first_style(self.sections["drc"], "drc", self.path)
        scale = 1.0
        for line in lines:
            if line.words[0] == "scalefactor":
                scale = _number(line, line.words[1])
        return lines, self.lambda_nm / scale

    def _pair_rule_nm(self, keyword, first, second, what, touching_ok=False):
        """Largest value of a DRC rule between two type lists that hold first and second."""
        lines, unit = self._drc_scale()
        values = [_number(line, line.words[3]) * unit for line in lines
                  if line.words[0] == keyword and len(line.words) >= 4
                  and first in self.members(line.words[1]) and second in self.members(line.words[2])
                  and (not touching_ok or line.words[4:5] == ("touching_ok",))]
        if not values:
            raise LayoutError(f"{self.path}: no DRC {keyword} rule of {what}")
        return max(values)

    def surround_nm(self, contact, magic_type):
        """Largest DRC surround of a contact by a metal type."""
        return self._pair_rule_nm("surround", contact, magic_type, f"{contact} by {magic_type}")

    def spacing_nm(self, magic_type):
        """Largest DRC spacing of a metal type to itself, notches of one shape included."""
        return self._pair_rule_nm("spacing", magic_type, magic_type, f"{magic_type} to itself", touching_ok=True)

    def min_area_nm2(self, magic_type):
        lines, unit = self._drc_scale()
        values = [_number(line, line.words[2]) * unit * unit for line in lines
                  if line.words[0] == "area" and len(line.words) >= 4 and magic_type in self.members(line.words[1])]
        return max(values, default=0.0)

    @functools.cached_property
    def _extract_lines(self):
        return _first_style(self.sections["extract"], "extract", self.path)

    def contact_mohm(self, contact):
        """Resistance of one cut of a contact type, in milliohm."""
        style, lines = self._extract_lines
        values = [(line, _number(line, line.words[2])) for line in lines
                  if line.words[0] == "contact" and len(line.words) == 3 and contact in self.members(line.words[1])]
        if len(values) != 1:
            where = ", ".join(line.where for line, _ in values) or "none"
            raise LayoutError(f"{self.path}: style {style} needs one contact rule for {contact} (found {where})")
        return values[0][1]

    def plane_order(self, magic_type):
        style, lines = self._extract_lines
        plane = self.planes.get(magic_type)
        found = [_number(line, line.words[2]) for line in lines
                 if line.words[0] == "planeorder" and len(line.words) == 3 and line.words[1] == plane]
        if len(found) != 1:
            raise LayoutError(f"{self.path}: style {style} needs one planeorder for plane {plane} of {magic_type}")
        return found[0]

    def side_halo_nm(self):
        style, lines = self._extract_lines
        found = [_number(line, line.words[1]) for line in lines if line.words[0] == "sidehalo" and len(line.words) == 2]
        if len(found) != 1:
            raise LayoutError(f"{self.path}: style {style} needs one sidehalo line")
        return int(round(found[0] * 1000))

    def resist_class(self, magic_type):
        """Position of the type's class in the .ext resistclasses line, and its sheet resistance."""
        style, lines = self._extract_lines
        classes = []
        for line in lines:
            words = line.words
            if words[0] != "resist" or len(words) not in (3, 4) or words[2] == "None":
                continue
            classes.append((line, self.members(words[1]), _number(line, words[2])))
        found = [(index, value) for index, (_, members, value) in enumerate(classes) if magic_type in members]
        if len(found) != 1:
            raise LayoutError(f"{self.path}: style {style} puts {magic_type} in {len(found)} resist classes")
        return found[0]

    @functools.cached_property
    def lambda_nm(self):
        _, lines = _first_style(self.sections["cifoutput"], "cifoutput", self.path)
        for line in lines:
            if line.words[0] == "scalefactor":
                value = _number(line, line.words[1])
                unit = line.words[2] if len(line.words) > 2 else ""
                return value * {"nanometers": 1.0, "angstroms": 0.1}.get(unit, 10.0)
        raise LayoutError(f"{self.path}: the first cifoutput style has no scalefactor")

    def min_width_nm(self, magic_type):
        _, lines = _first_style(self.sections["drc"], "drc", self.path)
        scale, widths = 1.0, []
        for line in lines:
            words = line.words
            if words[0] == "scalefactor":
                scale = _number(line, words[1])
            elif words[0] == "width" and len(words) == 4 and magic_type in self.members(words[1]):
                widths.append(_number(line, words[2]) * self.lambda_nm / scale)
        if not widths:
            raise LayoutError(f"{self.path}: no DRC width rule covers {magic_type}")
        return max(widths)

    def rules(self, magic_type):
        """Sheet resistance and the area and fringe capacitance of a layer over the substrate."""
        style, lines = self._extract_lines
        scale, microns, found = 1.0, False, {}
        for line in lines:
            words = line.words
            if words[0] == "cscale":
                scale = _number(line, words[1])
            elif words[0] == "units":
                microns = words[1:] == ("microns",)
            elif words[0] == "resist" and len(words) in (3, 4) and magic_type in self.members(words[1]):
                found.setdefault("resist", []).append((line, _number(line, words[2])))
            elif words[0] in ("defaultareacap", "defaultperimeter") and len(words) == 4 \
                    and magic_type in self.members(words[1]):
                found.setdefault(words[0], []).append((line, _number(line, words[3]) * scale))
        if not microns:
            raise LayoutError(f"{self.path}: extract style {style} does not give its values in microns")
        values = {}
        for key in ("resist", "defaultareacap", "defaultperimeter"):
            entries = found.get(key, [])
            if len(entries) != 1:
                where = ", ".join(line.where for line, _ in entries) or "none"
                raise LayoutError(f"{self.path}: style {style} needs one {key} rule for {magic_type} "
                                  f"(found {where})")
            values[key] = entries[0][1]
        return LayerRules(magic_type, style, values["resist"], values["defaultareacap"],
                          values["defaultperimeter"])


@functools.lru_cache(maxsize=None)
def technology(kit_name):
    return Technology(kit_path(kit_name, kit(kit_name).tech))


# Net spec

@dataclass(frozen=True)
class Segment:
    name: str
    parent: str
    layer: str
    width_nm: int
    length_nm: int
    direction: str


def pitches_nm(length_nm, width_nm, lead_nm=0):
    """Node pitches a segment may take, the finest first.

    Long segments keep 10 um. A segment under 100 um is cut into ten pieces, or into as
    few as its width or its via needs, because a piece must be longer than the wire is
    wide and than the parent's half width that its first piece starts from.
    """
    if length_nm >= NODES_PER_SHORT_SEGMENT * NODE_PITCH_NM:
        candidates = [NODE_PITCH_NM]
    else:
        candidates = [length_nm // count for count in range(NODES_PER_SHORT_SEGMENT, 0, -1)
                      if length_nm % (count * WIDTH_GRID_NM) == 0]
    return [pitch for pitch in candidates if pitch > width_nm and pitch > lead_nm]


def node_name(segment, along_nm):
    """SEGMENT_UM, with p for the decimal point off a whole micron (trunk_20, trunk_2p5)."""
    microns = format(Decimal(along_nm).scaleb(-3).normalize(), "f")
    return f"{segment}_{microns.replace('.', 'p')}"


@dataclass(frozen=True)
class NetSpec:
    name: str
    kit: str
    segments: tuple
    source: str


def _nanometers(where, table, key, unit_nm):
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SpecError(f"{where}: {key} must be a number, not {value!r}")
    if not value > 0:
        raise SpecError(f"{where}: {key} must be positive, not {value}")
    nanometers = round(value * 1000)
    if abs(value * 1000 - nanometers) > 1e-6 or nanometers % unit_nm:
        raise SpecError(f"{where}: {key} = {value} is not a multiple of {unit_nm / 1000:g} um")
    return nanometers


def _name(where, table, key):
    value = table.get(key)
    if value is None:
        raise SpecError(f"{where}: missing {key}")
    if not isinstance(value, str) or not NAME.match(value):
        raise SpecError(f"{where}: {key} must be a letter followed by letters, digits or '_', not {value!r}")
    return value


def read_spec(path, text=None):
    """Read and check a net spec (TOML); every fault is a SpecError naming the file.

    text, when given, is the file's content already read, so that a caller parses the very
    bytes it has taken a digest of.
    """
    path = Path(path)
    if text is None:
        try:
            text = path.read_text()
        except FileNotFoundError:
            raise SpecError(f"{path}: no such net spec") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: not valid TOML ({error})") from None

    unknown = sorted(set(data) - NET_KEYS)
    if unknown:
        raise SpecError(f"{path}: unknown key {unknown[0]!r}")
    name = _name(path, data, "name")
    if name != path.stem:
        raise SpecError(f"{path}: net name {name!r} must match the file name")
    kit_name = data.get("kit")
    if not isinstance(kit_name, str):
        raise SpecError(f"{path}: missing kit")
    try:
        layers = kit(kit_name).layers
    except KitError as error:
        raise SpecError(f"{path}: {error}") from None
    tech = technology(kit_name)

    tables = data.get("segment")
    if not isinstance(tables, list) or not tables or not all(isinstance(item, dict) for item in tables):
        raise SpecError(f"{path}: needs at least one [[segment]] table")
    segments = {}
    for index, table in enumerate(tables, 1):
        where = f"{path}: segment {index}"
        unknown = sorted(set(table) - SEGMENT_KEYS)
        if unknown:
            raise SpecError(f"{where}: unknown key {unknown[0]!r}")
        segment_name = _name(where, table, "name")
        where = f"{path}: segment {segment_name!r}"
        missing = [key for key in SEGMENT_KEYS if key not in table]
        if missing:
            raise SpecError(f"{where}: missing {sorted(missing)[0]}")
        if segment_name == ROOT:
            raise SpecError(f"{where}: {ROOT!r} is reserved for the driver point")
        if segment_name in segments:
            raise SpecError(f"{where}: duplicate segment name")

        parent = table["from"]
        if parent != ROOT and parent not in segments:
            raise SpecError(f"{where}: from = {parent!r} is neither {ROOT!r} nor an earlier segment")
        layer = table["layer"]
        if layer not in layers:
            raise SpecError(f"{where}: unknown layer {layer!r} for kit {kit_name} "
                            f"(known: {', '.join(layers)})")
        direction = table["direction"]
        if direction not in DIRECTIONS:
            raise SpecError(f"{where}: direction must be one of {', '.join(DIRECTIONS)}, not {direction!r}")

        width = _nanometers(where, table, "width_um", WIDTH_GRID_NM)
        minimum = tech.min_width_nm(tech.magic_type(layer))
        if width < minimum - 1e-6:
            raise SpecError(f"{where}: width_um = {width / 1000:g} is below the {layer} minimum "
                            f"of {minimum / 1000:g} um")
        length = _nanometers(where, table, "length_um", SHORT_GRID_NM)
        if length >= NODES_PER_SHORT_SEGMENT * NODE_PITCH_NM and length % NODE_PITCH_NM:
            raise SpecError(f"{where}: length_um = {length / 1000:g} is not a multiple of "
                            f"{NODE_PITCH_NM // 1000} um, the node pitch of segments of "
                            f"{NODES_PER_SHORT_SEGMENT * NODE_PITCH_NM // 1000} um or more")
        lead = segments[parent].width_nm // 2 if parent != ROOT else 0
        if not pitches_nm(length, width, lead):
            raise SpecError(f"{where}: width_um = {width / 1000:g} leaves no node pitch on a "
                            f"{length / 1000:g} um segment; a piece between nodes must be longer than the "
                            f"wire's width and than half the width of the segment it leaves")
        if parent != ROOT and segments[parent].layer == layer and width > segments[parent].width_nm:
            raise SpecError(f"{where}: width_um = {width / 1000:g} is wider than segment {parent!r} on the same "
                            f"layer, which would leave a notch at their junction")
        segments[segment_name] = Segment(segment_name, parent, layer, width, length, direction)
    from_root = [DIRECTIONS[segment.direction] for segment in segments.values() if segment.parent == ROOT]
    opposite = len(from_root) == 2 and from_root[0] == tuple(-value for value in from_root[1])
    if len(from_root) > 2 or len(from_root) == 2 and not opposite:
        raise SpecError(f"{path}: at most two segments may leave the root, and only in opposite directions, "
                        f"because the driver point has no width to join them")
    return NetSpec(name, kit_name, tuple(segments.values()), str(path))


# Geometry

@dataclass(frozen=True)
class Node:
    name: str
    x_nm: int
    y_nm: int
    offset_nm: int          # distance from the root in spec order


@dataclass(frozen=True)
class Piece:
    """The drawn stretch of one segment between two neighbouring nodes.

    A piece is several boxes where the segment changes layer: a stub on the parent's layer,
    the via stack with its pads, then the segment's own layer.
    """

    segment: str
    start: str
    end: str
    boxes: tuple            # (magic type, box in nm)
    stretches: tuple        # (magic type, length nm, width nm) in series along the centre line
    vias: tuple             # contact types crossed, one cut each
    layers: dict            # magic type -> (area um2, perimeter um) after joins
    direction: tuple        # unit step along the segment, as in DIRECTIONS

    @property
    def width_nm(self):
        return max(width for _, _, width in self.stretches)


@dataclass(frozen=True)
class Plan:
    spec: NetSpec
    nodes: dict             # name -> Node, the root first
    labels: tuple           # (name, magic type, box in nm), the root first
    boxes: tuple            # (magic type, box in nm) in painting order, contacts last
    pieces: tuple
    taps: dict
    sinks: dict

    @property
    def name(self):
        return self.spec.name

    def layer_totals(self):
        """{magic type: (area um2, perimeter um)} over every piece."""
        totals = {}
        for piece in self.pieces:
            for magic_type, (area, perimeter) in piece.layers.items():
                old = totals.get(magic_type, (0.0, 0.0))
                totals[magic_type] = (old[0] + area, old[1] + perimeter)
        return totals


def _box(origin, direction, along, across):
    """Rectangle over [along] x [across] of a segment leaving origin in direction."""
    (x, y), (dx, dy) = origin, direction
    corners = [(x + dx * a - dy * c, y + dy * a + dx * c) for a in along for c in across]
    xs, ys = [corner[0] for corner in corners], [corner[1] for corner in corners]
    return (min(xs), min(ys), max(xs), max(ys))


def _contact(first, second):
    """Overlap area and shared edge length of two rectangles."""
    width = min(first[2], second[2]) - max(first[0], second[0])
    height = min(first[3], second[3]) - max(first[1], second[1])
    if width < 0 or height < 0:
        return 0, 0
    if width > 0 and height > 0:
        return width * height, 0
    return 0, width + height


def _meeting(first, second):
    """The closed intersection of two rectangles, or None."""
    box = (max(first[0], second[0]), max(first[1], second[1]),
           min(first[2], second[2]), min(first[3], second[3]))
    return box if box[0] <= box[2] and box[1] <= box[3] else None


def _up(value, grid):
    return -(-int(math.ceil(value)) // grid) * grid


def _stack(tech, kit_layers, start, stop):
    """Metal types from one layer to another, both included, in that order."""
    types = [tech.magic_type(layer) for layer in kit_layers]
    first, last = types.index(start), types.index(stop)
    if first <= last:
        return types[first:last + 1]
    return types[last:first + 1][::-1]


def _via_piece(tech, kit_layers, parent_type, magic_type, stub_width, width, origin, direction, lead, stop,
               pitch, through):
    """Boxes, stretches and contacts of a first piece that changes layer at its middle.

    The stub counts from the parent's centre line when it runs through the parent's end square, and
    from the parent's edge otherwise (see _end_axes).
    """
    middle = pitch // 2
    metals = _stack(tech, kit_layers, parent_type, magic_type)
    contacts = [tech.contact_between(a, b) for a, b in zip(metals, metals[1:])]

    # pad half sizes: the via's surround, the layer's minimum area and the wires entering it
    halves = {}
    for metal in metals:
        need = [math.sqrt(tech.min_area_nm2(metal)) / 2]
        for contact in contacts:
            if metal in tech.contacts_of(contact):
                need.append(tech.min_width_nm(contact) / 2 + tech.surround_nm(contact, metal))
        if metal == parent_type:
            need.append(stub_width / 2)
        if metal == magic_type:
            need.append(width / 2)
        halves[metal] = _up(max(need), WIDTH_GRID_NM // 2)
    if middle - halves[parent_type] <= lead:
        raise SpecError(f"the parent is too wide for a via {middle / 1000:g} um into the segment")
    if middle + halves[magic_type] >= pitch:
        raise SpecError(f"the via pad of {2 * halves[magic_type] / 1000:g} um does not fit in the "
                        f"{pitch / 1000:g} um first piece")

    # a pad wider than its stub leaves a notch against the parent's edge, which must meet spacing
    gap = middle - halves[parent_type] - lead
    spacing = tech.spacing_nm(parent_type)
    if 2 * halves[parent_type] > stub_width and gap < spacing:
        raise SpecError(f"the {2 * halves[parent_type] / 1000:g} um {parent_type} pad lies {gap / 1000:g} um from "
                        f"the parent's edge, under the {spacing / 1000:g} um spacing rule; the segment needs a "
                        f"longer first piece")

    boxes = [(parent_type, _box(origin, direction, (lead, middle - halves[parent_type]),
                                (-stub_width // 2, stub_width // 2)))]
    for metal in metals:
        half = halves[metal]
        boxes.append((metal, _box(origin, direction, (middle - half, middle + half), (-half, half))))
    boxes.append((magic_type, _box(origin, direction, (middle + halves[magic_type], stop),
                                   (-width // 2, width // 2))))
    for contact in contacts:
        half = int(tech.min_width_nm(contact)) // 2
        boxes.append((contact, _box(origin, direction, (middle - half, middle + half), (-half, half))))
    # the pads count as square plates from the via's centre to their edge
    near, far = halves[parent_type], halves[magic_type]
    start = 0 if through else lead
    stretches = ((parent_type, middle - near - start, stub_width), (parent_type, near, 2 * near),
                 (magic_type, far, 2 * far), (magic_type, pitch - middle - far, width))
    return boxes, stretches, tuple(contacts)


def _layers(boxes, contact_types, cuts):
    """Area and perimeter per metal type of abutting boxes, less the edges cut by neighbours."""
    layers = {}
    metal = [(magic_type, box) for magic_type, box in boxes if magic_type not in contact_types]
    for index, (magic_type, box) in enumerate(metal):
        area = (box[2] - box[0]) * (box[3] - box[1])
        perimeter = 2 * (box[2] - box[0]) + 2 * (box[3] - box[1])
        for other_type, other in metal[:index]:
            if other_type == magic_type:
                overlap, edge = _contact(box, other)
                if overlap:
                    raise LayoutError(f"planned boxes {box} and {other} of {magic_type} overlap")
                perimeter -= 2 * edge
        old = layers.get(magic_type, (0, 0))
        layers[magic_type] = (old[0] + area, old[1] + perimeter)
    for magic_type, length in cuts:
        area, perimeter = layers[magic_type]
        layers[magic_type] = (area, perimeter - length)
    return {key: (area / 1e6, perimeter / 1e3) for key, (area, perimeter) in layers.items()}


def _end_axes(spec, tech):
    """Axis of the rectangle that holds each segment's end square in Magic's resistance extraction.

    extresist cuts the metal into maximal horizontal strips and splits each concave corner the short
    way. A branch that turns east or west off a north or south segment, and is as wide as it on its
    layer (a via stub always is), therefore keeps the segment's end square in its own strip, and
    every other end square stays with its segment. Within that rectangle the end node is a line
    across the axis, so a branch along the axis counts from the segment's centre line and a branch
    across it from the segment's edge, wherever Magic writes the node.
    """
    axes = {}
    for segment in spec.segments:
        axis = tuple(abs(value) for value in DIRECTIONS[segment.direction])
        layer = tech.magic_type(segment.layer)
        wide_turn = any(child.parent == segment.name and DIRECTIONS[child.direction][0]
                        and (tech.magic_type(child.layer) != layer or child.width_nm == segment.width_nm)
                        for child in spec.segments)
        if axis == (0, 1) and wide_turn:
            axis = (1, 0)
        axes[segment.name] = axis
    return axes


def _along(direction, axis):
    return abs(direction[0] * axis[0] + direction[1] * axis[1]) == 1


def plan_net(spec):
    """Nodes, labels, drawn boxes, pieces, taps and sinks of a net, all on the nm grid."""
    tech = technology(spec.kit)
    kit_layers = kit(spec.kit).layers
    nodes = {ROOT: Node(ROOT, 0, 0, 0)}
    ends, halves, types = {}, {}, {}
    labels, pieces, by_segment = [], [], {}
    leaves = [segment.name for segment in spec.segments
              if not any(other.parent == segment.name for other in spec.segments)]
    root_type = tech.magic_type(spec.segments[0].layer)
    contact_types = set()
    axes = _end_axes(spec, tech)
    offset = 0

    for segment in spec.segments:
        magic_type = tech.magic_type(segment.layer)
        direction = DIRECTIONS[segment.direction]
        half = segment.width_nm // 2
        across = (-half, half)
        if segment.parent == ROOT:
            origin, previous, lead, parent_type, through = (0, 0), ROOT, 0, root_type, True
        else:
            parent = ends[segment.parent]
            origin, previous, lead = (parent.x_nm, parent.y_nm), parent.name, halves[segment.parent]
            parent_type = types[segment.parent]
            through = _along(direction, axes[segment.parent])
        if not labels:
            labels.append((ROOT, magic_type, _box(origin, direction, (0, 0), across)))
        # the stub to a via carries on the parent's width, so that it leaves no notch beside a sibling
        if segment.parent == ROOT:
            stub_width = _up(max(segment.width_nm, tech.min_width_nm(parent_type)), WIDTH_GRID_NM)
        else:
            stub_width = 2 * halves[segment.parent]

        # A layer change sits in the middle of the segment's first piece, so that the via's
        # resistance lies inside one resistor between two labels. A via on a labelled node
        # leaves Magic free to add a node of its own under the stack. A short segment takes
        # fewer, longer pieces where the via does not fit in a tenth of it.
        pitches = pitches_nm(segment.length_nm, segment.width_nm, lead)
        pitch, via = pitches[0], None
        if parent_type != magic_type:
            for pitch in pitches:
                stop = pitch + (half if pitch == segment.length_nm else 0)
                try:
                    via = _via_piece(tech, kit_layers, parent_type, magic_type, stub_width,
                                     segment.width_nm, origin, direction, lead, stop, pitch, through)
                    break
                except SpecError as error:
                    failure = error
            else:
                raise SpecError(f"{spec.source}: segment {segment.name!r}: {failure}") from None
            contact_types.update(via[2])

        # Every segment end is extended by half its width. Magic's extresist drops a label that
        # lies on the outer edge of the metal, and the cap also closes the corner at a turn.
        count = segment.length_nm // pitch
        own = []
        for index in range(1, count + 1):
            along = index * pitch
            name = node_name(segment.name, along)
            x, y = origin[0] + direction[0] * along, origin[1] + direction[1] * along
            nodes[name] = Node(name, x, y, offset + along)
            # A label across the wire puts extresist's node at one end of it, where a child
            # leaving to that side gets a node of its own, so the label is the centre point.
            labels.append((name, magic_type, _box(origin, direction, (along, along), (0, 0))))
            start = max(along - pitch, lead)
            stop = along + (half if index == count else 0)
            cuts = []
            if index > 1:
                cuts.append((magic_type, segment.width_nm))
            if index < count:
                cuts.append((magic_type, segment.width_nm))

            if index == 1 and via:
                boxes, stretches, vias = via
            else:
                boxes = [(magic_type, _box(origin, direction, (start, stop), across))]
                stretches, vias = ((magic_type, pitch, segment.width_nm),), ()

                # through the parent's end square at the parent's width, or from its edge
                if index == 1 and lead and through:
                    stretches = ((magic_type, lead, 2 * lead), (magic_type, pitch - lead, segment.width_nm))
                elif index == 1 and lead:
                    stretches = ((magic_type, pitch - lead, segment.width_nm),)
            # an end square that a branch holds leaves the last piece at its edge
            if index == count and not _along(direction, axes[segment.name]):
                *rest, (last_type, length, last_width) = stretches
                if length <= half:
                    raise SpecError(f"{spec.source}: segment {segment.name!r}: the via pad of its last piece reaches "
                                    f"into its end square, which a branch as wide as the segment holds; the "
                                    f"segment needs a longer piece")
                stretches = (*rest, (last_type, length - half, last_width))
            layers = _layers(boxes, contact_types, cuts)
            own.append(Piece(segment.name, previous, name, tuple(boxes), stretches, vias, layers, direction))
            previous = name
        ends[segment.name] = nodes[previous]
        halves[segment.name] = half
        types[segment.name] = magic_type
        by_segment[segment.name] = own
        pieces.extend(own)
        offset += segment.length_nm

    pieces = _join(spec, by_segment, pieces, contact_types)
    drawn = _merged(by_segment, contact_types)
    sinks = {f"sink{index}": ends[name].name for index, name in enumerate(leaves, 1)}
    taps = _taps(spec, nodes, set(sinks.values()))
    return Plan(spec, nodes, tuple(labels), tuple(drawn), tuple(pieces), taps, sinks)


def _merged(by_segment, contact_types):
    """Boxes to paint: one per segment and layer run, metals before contacts."""
    metals, contacts = [], []
    for own in by_segment.values():
        run = None
        for piece in own:
            for magic_type, box in piece.boxes:
                if magic_type in contact_types:
                    contacts.append((magic_type, box))
                    continue
                if run and run[0] == magic_type and _contact(run[1], box)[1] and \
                        (run[1][0] == box[0] and run[1][2] == box[2] or run[1][1] == box[1] and run[1][3] == box[3]):
                    run = (magic_type, (min(run[1][0], box[0]), min(run[1][1], box[1]),
                                        max(run[1][2], box[2]), max(run[1][3], box[3])))
                    continue
                if run:
                    metals.append(run)
                run = (magic_type, box)
        if run:
            metals.append(run)
    return metals + contacts


def _join(spec, by_segment, pieces, contact_types):
    """Take the edges where two segments meet off both pieces' perimeters; refuse any other contact."""
    segments = spec.segments
    shared = {id(piece): {} for piece in pieces}

    def extent(own):
        boxes = [box for piece in own for _, box in piece.boxes]
        return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))

    extents = {name: extent(own) for name, own in by_segment.items()}
    for i, first in enumerate(segments):
        for second in segments[i + 1:]:
            if _meeting(extents[first.name], extents[second.name]) is None:
                continue
            related = second.parent == first.name or second.parent == first.parent
            for piece in by_segment[first.name]:
                for other in by_segment[second.name]:
                    for magic_type, box in piece.boxes:
                        for other_type, other_box in other.boxes:
                            area, edge = _contact(box, other_box)
                            if not area and not edge:
                                continue
                            same = magic_type == other_type and magic_type not in contact_types
                            if area:
                                what = "overlap" if same else "cross over each other"
                                raise SpecError(f"{spec.source}: segments {first.name!r} and {second.name!r} {what}")
                            if not same:
                                continue
                            if not related:
                                raise SpecError(f"{spec.source}: segments {first.name!r} and {second.name!r} "
                                                f"touch away from a shared node")
                            for owner in (piece, other):
                                shared[id(owner)][magic_type] = shared[id(owner)].get(magic_type, 0) + edge
    joined = []
    for piece in pieces:
        layers = dict(piece.layers)
        for magic_type, length in shared[id(piece)].items():
            area, perimeter = layers[magic_type]
            layers[magic_type] = (area, perimeter - length / 1e3)
        joined.append(replace(piece, layers=layers))
    return joined


def _taps(spec, nodes, sinks):
    total = sum(segment.length_nm for segment in spec.segments)
    free = [node for node in nodes.values() if node.name != ROOT and node.name not in sinks]
    if len(free) < TAP_COUNT:
        raise SpecError(f"{spec.source}: {len(free)} nodes lie off the root and the sinks, "
                        f"too few for {TAP_COUNT} taps")
    taps, taken = {}, set()
    for index in range(1, TAP_COUNT + 1):
        target = total * index / (TAP_COUNT + 1)
        best = min((node for node in free if node.name not in taken),
                   key=lambda node: (abs(node.offset_nm - target), node.offset_nm))
        taps[f"tap{index}"] = best.name
        taken.add(best.name)
    return taps


# Magic

_templates = jinja2.Environment(
    loader=jinja2.PackageLoader("osric.layout", "templates"),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
    trim_blocks=True,
    lstrip_blocks=True,
)
_templates.filters["um"] = lambda nm: f"{Decimal(int(nm)).scaleb(-3)}um"


def render(template, **values):
    return _templates.get_template(template).render(**values)


def run_magic(kit_name, folder, script, text):
    """Run a script in Magic's batch mode from folder and return its 'osric KEY VALUE' lines."""
    if shutil.which("magic") is None:
        raise LayoutError("magic is not on PATH")
    folder = Path(folder)
    rcfile = kit_path(kit_name, kit(kit_name).magicrc)
    (folder / script).write_text(text)
    log = folder / f"{Path(script).stem}.log"
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script]
    try:
        result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True,
                                text=True, timeout=MAGIC_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise LayoutError(f"magic did not finish {folder / script} within {MAGIC_TIMEOUT_S} s") from None
    log.write_text(result.stdout + result.stderr)

    # Magic reports bad commands on stderr and carries on, so any stderr text is an error.
    complaint = result.stderr.strip()
    if complaint:
        raise LayoutError(f"magic complained running {folder / script}: {complaint.splitlines()[0]} "
                          f"(see {log})")
    if result.returncode != 0:
        raise LayoutError(f"magic exited with {result.returncode} on {folder / script} (see {log})")
    markers = {}
    for line in result.stdout.splitlines():
        match = MARKER.match(line.strip())
        if match:
            markers[match.group(1)] = (match.group(2) or "").strip()
    if "done" not in markers:
        raise LayoutError(f"magic stopped before the end of {folder / script} (see {log})")
    return markers


@dataclass(frozen=True)
class Drawing:
    cell: Path
    drc_errors: int
    seconds: float


def draw_net(plan, folder):
    """Draw the net into NAME.mag in folder and require a clean DRC.

    The folder should be a fresh one of this drawing alone (build_net gives each drawing its
    own); nothing in it is removed first.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = plan.name
    text = render("draw.tcl.j2", cell=name, kit=plan.spec.kit, boxes=plan.boxes, labels=plan.labels)
    started = time.perf_counter()
    markers = run_magic(plan.spec.kit, folder, "draw.tcl", text)
    seconds = time.perf_counter() - started

    count = markers.get("drc", "")
    if not count.isdigit():
        raise LayoutError(f"net {name}: no DRC count in {folder / 'draw.log'} (got {count!r})")
    cell = folder / f"{name}.mag"
    if int(count):
        raise LayoutError(f"net {name}: Magic found {count} DRC errors in {cell}; extraction needs none")
    if not cell.exists():
        raise LayoutError(f"net {name}: magic wrote no {cell}")
    return Drawing(cell, int(count), seconds)
