"""Process kits on this machine and the Liberty header values we take from them."""

import os
import re
from dataclasses import dataclass
from pathlib import Path


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Kit:
    name: str              # our configuration name (signoff/NAME.toml)
    pdk: str               # folder under $PDK_ROOT
    magicrc: str           # relative to the kit folder
    tech: str              # Magic tech file, relative to the kit folder
    liberty: str           # typical-corner Liberty, relative to the kit folder
    layers: tuple          # the three wire layers, lowest first
    buffer: str
    inverter: str


KITS = {
    "sky130hd": Kit(
        name="sky130hd",
        pdk="sky130A",
        magicrc="libs.tech/magic/sky130A.magicrc",
        tech="libs.tech/magic/sky130A.tech",
        liberty="libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib",
        layers=("met1", "met2", "met3"),
        buffer="sky130_fd_sc_hd__buf_8",
        inverter="sky130_fd_sc_hd__inv_2",
    ),
    "sg13g2": Kit(
        name="sg13g2",
        pdk="ihp-sg13g2",
        magicrc="libs.tech/magic/ihp-sg13g2.magicrc",
        tech="libs.tech/magic/ihp-sg13g2.tech",
        liberty="libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib",
        layers=("Metal2", "Metal3", "Metal4"),
        buffer="sg13g2_buf_8",
        inverter="sg13g2_inv_1",
    ),
}


def kit(name):
    try:
        return KITS[name]
    except KeyError:
        raise KitError(f"unknown kit {name!r}; known kits: {', '.join(sorted(KITS))}") from None


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


def kit_path(name, relative):
    path = pdk_root() / kit(name).pdk / relative
    if not path.exists():
        raise KitError(f"kit {name}: {path} does not exist")
    return path


# Liberty header

HEADER_KEYS = {
    "input_threshold_pct_rise": float,
    "input_threshold_pct_fall": float,
    "output_threshold_pct_rise": float,
    "output_threshold_pct_fall": float,
    "slew_lower_threshold_pct_rise": float,
    "slew_lower_threshold_pct_fall": float,
    "slew_upper_threshold_pct_rise": float,
    "slew_upper_threshold_pct_fall": float,
    "slew_derate_from_library": float,
    "nom_voltage": float,
    "nom_temperature": float,
    "nom_process": float,
    "time_unit": str,
}


@dataclass(frozen=True)
class Header:
    source: str
    input_threshold_rise: float     # fractions of the swing
    input_threshold_fall: float
    output_threshold_rise: float
    output_threshold_fall: float
    slew_lower_rise: float
    slew_lower_fall: float
    slew_upper_rise: float
    slew_upper_fall: float
    slew_derate: float
    nom_voltage: float
    nom_temperature: float
    nom_process: float
    time_unit_ps: float

    def full_ramp_ps(self, transition_ps):
        """0-to-100% duration of a ramp whose Liberty transition is transition_ps (rising edge)."""
        return transition_ps * self.slew_derate / (self.slew_upper_rise - self.slew_lower_rise)

    def full_ramp_fall_ps(self, transition_ps):
        return transition_ps * self.slew_derate / (self.slew_upper_fall - self.slew_lower_fall)


def header_text(text, source):
    """The library text before the first cell group."""
    match = re.search(r"^\s*cell\s*\(", text, flags=re.MULTILINE)
    if not match:
        raise KitError(f"{source}: no cell group, so no header could be cut out")
    return text[: match.start()] + "}\n"


def read_header(path):
    """Thresholds, derate and nominal conditions from a Liberty header, read with liberty-parser."""
    from liberty.parser import parse_liberty

    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise KitError(f"{path}: no such Liberty file") from None
    head = header_text(text, path)
    try:
        library = parse_liberty(head)
    except Exception as error:
        raise KitError(f"{path}: Liberty header does not parse ({type(error).__name__}: {error})") from None

    values = {}
    for key, kind in HEADER_KEYS.items():
        raw = library.get(key)
        if raw is None:
            raise KitError(f"{path}: Liberty header has no {key}")
        try:
            values[key] = kind(str(raw).strip('"')) if kind is str else float(raw)
        except (TypeError, ValueError):
            raise KitError(f"{path}: Liberty header {key} = {raw!r} is not a {kind.__name__}") from None

    unit = re.fullmatch(r"\s*1\s*(ps|ns)\s*", values["time_unit"])
    if not unit:
        raise KitError(f"{path}: time_unit {values['time_unit']!r} is neither 1ps nor 1ns")

    def fraction(key):
        value = values[key]
        if not 0 < value < 100:
            raise KitError(f"{path}: {key} = {value} is outside 0 ... 100 percent")
        return value / 100

    header = Header(
        source=str(path),
        input_threshold_rise=fraction("input_threshold_pct_rise"),
        input_threshold_fall=fraction("input_threshold_pct_fall"),
        output_threshold_rise=fraction("output_threshold_pct_rise"),
        output_threshold_fall=fraction("output_threshold_pct_fall"),
        slew_lower_rise=fraction("slew_lower_threshold_pct_rise"),
        slew_lower_fall=fraction("slew_lower_threshold_pct_fall"),
        slew_upper_rise=fraction("slew_upper_threshold_pct_rise"),
        slew_upper_fall=fraction("slew_upper_threshold_pct_fall"),
        slew_derate=values["slew_derate_from_library"],
        nom_voltage=values["nom_voltage"],
        nom_temperature=values["nom_temperature"],
        nom_process=values["nom_process"],
        time_unit_ps=1.0 if unit.group(1) == "ps" else 1000.0,
    )
    if header.slew_lower_rise >= header.slew_upper_rise or header.slew_lower_fall >= header.slew_upper_fall:
        raise KitError(f"{path}: slew lower threshold is not below the upper one")
    if not header.slew_derate > 0 or not header.nom_voltage > 0:
        raise KitError(f"{path}: slew_derate_from_library and nom_voltage must be positive")
    return header


def kit_header(name):
    return read_header(kit_path(name, kit(name).liberty))
