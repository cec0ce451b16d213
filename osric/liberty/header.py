"""The kit's Liberty header for one corner, as our library repeats it."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from ..kits import KitError, header_text, kit, kit_path


class HeaderError(KitError):
    pass


PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "M": 1e6}

# Liberty's unit attributes and the SI unit each one scales
UNITS = {
    "time_unit": "s",
    "voltage_unit": "V",
    "current_unit": "A",
    "pulling_resistance_unit": "ohm",
    "leakage_power_unit": "W",
}
CAPACITANCE_UNITS = {"ff": 1e-15, "pf": 1e-12}

THRESHOLDS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
)
NOMINAL = ("nom_process", "nom_temperature", "nom_voltage")

# reader defaults, copied where the kit gives them; the wire-load ones name groups we leave out
DEFAULTS = (
    "default_max_transition",
    "default_max_capacitance",
    "default_max_fanout",
    "default_fanout_load",
    "default_input_pin_cap",
    "default_output_pin_cap",
    "default_inout_pin_cap",
    "default_cell_leakage_power",
    "default_leakage_power_density",
)
REQUIRED_DEFAULTS = ("default_max_transition",)

# OpenSTA's ccs_ceff looks the supply up by these literal names
SUPPLY = "VDD"
GROUND = "VSS"


@dataclass(frozen=True)
class Unit:
    text: str          # as Liberty writes it, 1ns
    si: float          # its size in the SI unit, 1e-9


@dataclass(frozen=True)
class LibraryHeader:
    source: str
    kit_library: str
    technology: str                 # None when the kit gives none
    delay_model: str
    units: dict                     # Liberty attribute -> Unit
    capacitive_load_unit: tuple     # (1.0, "pf")
    capacitance_si: float           # farads in one capacitive_load_unit
    thresholds: dict                # Liberty attribute -> percent
    slew_derate_from_library: float
    nom_process: float
    nom_temperature: float
    nom_voltage: float
    operating_conditions: tuple     # (name, ((attribute, value), ...)), ...
    default_operating_conditions: str
    defaults: tuple                 # (attribute, value), ...
    voltage_map: tuple              # (supply, volts), the kit's first

    @property
    def default_max_transition(self):
        return dict(self.defaults)["default_max_transition"]

    @property
    def max_transition_ps(self):
        """default_max_transition in ps, the largest input transition of every grid."""
        return self.default_max_transition * self.units["time_unit"].si / 1e-12

    # ps, fF, fJ, nW into the library's units

    def time(self, ps):
        return ps * 1e-12 / self.units["time_unit"].si

    def capacitance(self, ff):
        return ff * 1e-15 / self.capacitance_si

    def energy(self, fj):
        return fj * 1e-15 / (self.capacitance_si * self.units["voltage_unit"].si ** 2)

    def power(self, nw):
        return nw * 1e-9 / self.units["leakage_power_unit"].si


def kit_liberty(kit_name, corner):
    """The kit's Liberty file for a corner, found beside its typical one by the corner's name."""
    typical = kit_path(kit_name, kit(kit_name).liberty)
    if not re.fullmatch(r"\w+", corner):
        raise HeaderError(f"kit {kit_name}: corner {corner!r} is not a plain name like tt_025C_1v80")
    matches = sorted(path for path in typical.parent.glob(f"*{corner}.lib")
                     if re.search(rf"(^|_){re.escape(corner)}\.lib$", path.name))
    if len(matches) != 1:
        found = ", ".join(path.name for path in matches) or "none"
        raise HeaderError(f"kit {kit_name}: corner {corner!r} must match one Liberty file in "
                          f"{typical.parent}, found {found}")
    return matches[0]


def library_header(kit_name, corner):
    return read_library_header(kit_liberty(kit_name, corner))


def _liberty_text(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise HeaderError(f"{path}: no such Liberty file") from None
    except UnicodeDecodeError as error:
        raise HeaderError(f"{path}: not a text file ({error})") from None


def read_library_header(path):
    return parse_library_header(_liberty_text(path), Path(path))


def library_cells(path):
    """Names of the cell groups of a Liberty file, in file order."""
    from liberty.parser import parse_liberty

    text = _liberty_text(path)
    try:
        parsed = parse_liberty(text)
    except Exception as error:
        raise HeaderError(f"{path}: Liberty does not parse ({type(error).__name__}: {error})") from None
    names = [str(getattr(group.args[0], "value", group.args[0])).strip('"') for group in parsed.get_groups("cell")]
    if not names:
        raise HeaderError(f"{path}: no cell group")
    return names


def parse_library_header(text, source):
    from liberty.parser import parse_liberty

    head = header_text(text, source)
    try:
        library = parse_liberty(head)
    except Exception as error:
        raise HeaderError(f"{source}: Liberty header does not parse ({type(error).__name__}: {error})") from None
    if library.group_name != "library" or len(library.args) != 1:
        raise HeaderError(f"{source}: the header is not one library group")
    reader = _Reader(library, source)

    units = {key: _unit(reader.text(key), symbol, source, key) for key, symbol in UNITS.items()}
    capacitive_load_unit, capacitance_si = _capacitance_unit(reader.one("capacitive_load_unit"), source)

    delay_model = reader.text("delay_model")
    if delay_model != "table_lookup":
        raise HeaderError(f"{source}: delay_model {delay_model!r} is not table_lookup")

    thresholds = {key: reader.number(key) for key in THRESHOLDS}
    for key, value in thresholds.items():
        if not 0 < value < 100:
            raise HeaderError(f"{source}: {key} = {value} is outside 0 ... 100 percent")
    for edge in ("rise", "fall"):
        if thresholds[f"slew_lower_threshold_pct_{edge}"] >= thresholds[f"slew_upper_threshold_pct_{edge}"]:
            raise HeaderError(f"{source}: slew_lower_threshold_pct_{edge} is not below the upper one")

    derate = reader.number("slew_derate_from_library")
    nominal = {key: reader.number(key) for key in NOMINAL}
    if not derate > 0:
        raise HeaderError(f"{source}: slew_derate_from_library = {derate} is not positive")
    if not nominal["nom_voltage"] > 0:
        raise HeaderError(f"{source}: nom_voltage = {nominal['nom_voltage']} is not positive")

    defaults = []
    for key in DEFAULTS:
        if key in REQUIRED_DEFAULTS or reader.has(key):
            defaults.append((key, reader.number(key)))
    if not dict(defaults)["default_max_transition"] > 0:
        raise HeaderError(f"{source}: default_max_transition is not positive")

    conditions = _operating_conditions(library, source)
    default_conditions = reader.text("default_operating_conditions")
    if default_conditions not in [name for name, _ in conditions]:
        raise HeaderError(f"{source}: default_operating_conditions {default_conditions!r} "
                          f"names no operating_conditions group")

    technology = None
    if reader.has("technology"):
        technology = _words(reader.one("technology"), source, "technology", 1)[0]

    return LibraryHeader(
        source=str(source),
        kit_library=_plain(library.args[0]),
        technology=technology,
        delay_model=delay_model,
        units=units,
        capacitive_load_unit=capacitive_load_unit,
        capacitance_si=capacitance_si,
        thresholds=thresholds,
        slew_derate_from_library=derate,
        nom_process=nominal["nom_process"],
        nom_temperature=nominal["nom_temperature"],
        nom_voltage=nominal["nom_voltage"],
        operating_conditions=conditions,
        default_operating_conditions=default_conditions,
        defaults=tuple(defaults),
        voltage_map=_voltage_map(library, nominal["nom_voltage"], source),
    )


# attribute access

def _plain(value):
    return str(getattr(value, "value", value))


class _Reader:
    def __init__(self, library, source):
        self.library = library
        self.source = source

    def has(self, key):
        return bool(self.library.get_attributes(key))

    def one(self, key):
        values = self.library.get_attributes(key)
        if not values:
            raise HeaderError(f"{self.source}: Liberty header has no {key}")
        if len(values) > 1:
            raise HeaderError(f"{self.source}: Liberty header gives {key} {len(values)} times")
        return values[0]

    def text(self, key):
        value = self.one(key)
        if isinstance(value, list):
            raise HeaderError(f"{self.source}: Liberty header {key} = {value!r} is not a single word")
        return _plain(value)

    def number(self, key):
        value = self.one(key)
        try:
            number = float(_plain(value))
        except (TypeError, ValueError):
            raise HeaderError(f"{self.source}: Liberty header {key} = {value!r} is not a number") from None
        if not math.isfinite(number):
            raise HeaderError(f"{self.source}: Liberty header {key} = {value!r} is not finite")
        return number


def _words(value, source, key, count):
    if not isinstance(value, list) or len(value) != count:
        raise HeaderError(f"{source}: Liberty header {key} = {value!r} should hold {count} value(s)")
    return [_plain(word) for word in value]


# units

def _unit(text, symbol, source, key):
    match = re.fullmatch(rf"\s*(1|10|100)\s*([fpnumkM]?){re.escape(symbol)}\s*", text)
    if not match:
        raise HeaderError(f"{source}: {key} {text!r} is not understood (expected like 1n{symbol})")
    return Unit(text=text.strip(), si=int(match.group(1)) * PREFIXES[match.group(2)])


def _capacitance_unit(value, source):
    size, name = _words(value, source, "capacitive_load_unit", 2)
    try:
        size = float(size)
    except ValueError:
        size = math.nan
    name = name.strip().lower()
    if not (size > 0 and math.isfinite(size)) or name not in CAPACITANCE_UNITS:
        raise HeaderError(f"{source}: capacitive_load_unit {value!r} is not understood "
                          f"(expected a positive size and ff or pf)")
    return (size, name), size * CAPACITANCE_UNITS[name]


# groups

def _operating_conditions(library, source):
    groups = library.get_groups("operating_conditions")
    if not groups:
        raise HeaderError(f"{source}: Liberty header has no operating_conditions")
    conditions = []
    for group in groups:
        if len(group.args) != 1:
            raise HeaderError(f"{source}: an operating_conditions group has no single name")
        pairs = []
        for attribute in group.attributes:
            if isinstance(attribute.value, list):
                raise HeaderError(f"{source}: operating_conditions {_plain(group.args[0])} "
                                  f"{attribute.name} is not a simple value")
            pairs.append((attribute.name, _scalar(attribute.value)))
        if "voltage" not in dict(pairs):
            raise HeaderError(f"{source}: operating_conditions {_plain(group.args[0])} has no voltage")
        conditions.append((_plain(group.args[0]), tuple(pairs)))
    return tuple(conditions)


def _scalar(value):
    if isinstance(value, (int, float)):
        return float(value)
    return _plain(value)


def _voltage_map(library, nom_voltage, source):
    entries = []
    for value in library.get_attributes("voltage_map"):
        name, volts = _words(value, source, "voltage_map", 2)
        try:
            volts = float(volts)
        except ValueError:
            raise HeaderError(f"{source}: voltage_map {name} = {volts!r} is not a number") from None
        if name in dict(entries):
            raise HeaderError(f"{source}: voltage_map gives {name} twice")
        entries.append((name, volts))

    names = dict(entries)
    if SUPPLY not in names:
        entries.append((SUPPLY, nom_voltage))
    if GROUND not in names:
        entries.append((GROUND, 0.0))
    return tuple(entries)
