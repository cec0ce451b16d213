"""Liberty writer: kit headers, units, and the library as OpenSTA, Yosys and liberty-parser read it."""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty
from liberty.types import select_cell, select_pin, select_timing_group

from osric.cells.model import Arc, Cell, InputPin, Leakage, Table
from osric.kits import KitError
from osric.liberty import (HeaderError, LibertyError, library_header, kit_liberty, library_name, library_path,
                           read_library_header, render_library, write_library)

CASES = Path(__file__).parent / "cases" / "liberty"
TOOL_TIMEOUT_S = 120
COMPLAINT = re.compile(r"^\s*(Warning|Error|ERROR)\b", re.MULTILINE)

# the corners of the architecture's table, by kit
CORNERS = {
    "sky130hd": ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"),
    "sg13g2": ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"),
}
TYPICAL = [(name, corners[0]) for name, corners in CORNERS.items()]

REQUIRED = (
    "delay_model", "time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
    "leakage_power_unit", "capacitive_load_unit",
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "nom_process", "nom_temperature", "nom_voltage",
    "default_max_transition", "default_operating_conditions",
)


# hand-made cells, every table entry different and no table the transpose or twin of another

def table(index_1, index_2, first, across, down):
    return Table(list(index_1), list(index_2),
                 [[first + across * j * (j + 1) + down * i * (i + 2) for j in range(len(index_2))]
                  for i in range(len(index_1))])


def arc(related_pin, sense, first, index_1=(20.0, 300.0), index_2=(1.5, 6.0, 24.0)):
    return Arc(
        related_pin=related_pin,
        timing_sense=sense,
        cell_rise=table(index_1, index_2, first, 7.5, 11.0),
        cell_fall=table(index_1, index_2, first + 9.0, 9.25, 6.5),
        rise_transition=table(index_1, index_2, first + 3.0, 12.5, 8.0),
        fall_transition=table(index_1, index_2, first + 5.0, 8.0, 5.5),
        rise_energy=table(index_1, index_2, 1.5, 0.25, 0.75),
        fall_energy=table(index_1, index_2, 2.25, 0.5, 0.125),
    )


def hand_nand2():
    return Cell(
        name="hand_nand2",
        area=3.75,
        inputs=[InputPin("A", 2.31, 2.45), InputPin("B", 2.5, 2.2)],
        output="Y",
        function="!(A&B)",
        arcs=[arc("A", "negative_unate", 20.0),
              arc("B", "negative_unate", 24.0, index_1=(15.0, 400.0), index_2=(2.0, 8.0, 32.0))],
        leakage=[Leakage("!A&!B", 0.5), Leakage("!A&B", 1.25), Leakage("A&!B", 2.0), Leakage("A&B", 3.25)],
    )


def hand_inv():
    return Cell("hand_inv", 2.5, [InputPin("A", 1.8, 1.7)], "Y", "!A",
                [arc("A", "negative_unate", 15.0)], [Leakage("!A", 0.4), Leakage("A", 0.6)])


def hand_buf():
    return Cell("hand_buf", 3.5, [InputPin("A", 1.9, 1.6)], "X", "A",
                [arc("A", "positive_unate", 40.0, index_1=(10.0, 90.0, 500.0), index_2=(1.0, 20.0))],
                [Leakage("!A", 0.7), Leakage("A", 0.9)])


def wide_buf(largest):
    """hand_buf with its load axis running out to largest fF."""
    cell = hand_buf()
    cell.arcs = [arc("A", "positive_unate", 40.0, index_1=(10.0, 90.0, 500.0), index_2=(1.0, 40.0, largest))]
    return cell


def write(kit_name, corner, folder, cells=None):
    path = folder / f"{kit_name}_{corner}.lib"
    return write_library(kit_name, corner, cells or [hand_nand2()], path,
                         f"python -m osric characterise --kit {kit_name}")


def plain(value):
    return str(getattr(value, "value", value))


def run_tool(command, folder):
    assert shutil.which(command[0]), f"{command[0]} is not on PATH"
    result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, timeout=TOOL_TIMEOUT_S)
    return result.returncode, result.stdout


# kit headers

@pytest.mark.parametrize("kit_name", sorted(CORNERS))
def test_every_corner_of_the_kits_has_one_liberty(kit_name):
    for corner in CORNERS[kit_name]:
        path = kit_liberty(kit_name, corner)
        assert path.name.endswith(f"{corner}.lib")
        header = library_header(kit_name, corner)
        assert header.default_operating_conditions in [name for name, _ in header.operating_conditions]
        assert header.default_max_transition > 0


def test_sky130_header_keeps_its_supplies_and_adds_vdd():
    typical = library_header("sky130hd", "tt_025C_1v80")
    supplies = dict(typical.voltage_map)
    assert supplies["VPWR"] == 1.8 and supplies["VGND"] == 0.0 and supplies["VDD"] == 1.8
    assert [name for name, _ in typical.voltage_map].count("VSS") == 1
    assert typical.voltage_map[-1] == ("VDD", 1.8)
    assert typical.units["time_unit"].text == "1ns" and typical.units["leakage_power_unit"].text == "1nW"
    assert typical.capacitive_load_unit == (1.0, "pf") and typical.technology == "cmos"

    # the fast header maps no VSS of its own
    fast = library_header("sky130hd", "ff_n40C_1v95")
    assert fast.voltage_map[-2:] == (("VDD", 1.95), ("VSS", 0.0))
    assert fast.nom_temperature == -40.0


def test_ihp_header_gets_vdd_and_vss_from_nom_voltage():
    header = library_header("sg13g2", "typ_1p20V_25C")
    assert header.voltage_map == (("VDD", 1.2), ("VSS", 0.0))
    assert header.units["leakage_power_unit"].text == "1pW" and header.units["current_unit"].text == "1uA"
    assert header.technology is None
    assert header.default_max_transition == 2.5074


def test_unknown_kit_and_corner_fail_by_name():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        library_header("nokit", "tt_025C_1v80")
    with pytest.raises(HeaderError, match="corner 'nocorner' must match one Liberty file"):
        library_header("sky130hd", "nocorner")


# units by hand

def test_units_of_the_kit_headers():
    sky130 = library_header("sky130hd", "tt_025C_1v80")
    assert sky130.time(1234.5) == pytest.approx(1.2345, rel=1e-12)           # ps to 1ns
    assert sky130.capacitance(4.11) == pytest.approx(0.00411, rel=1e-12)     # fF to 1pf
    assert sky130.energy(2.5) == pytest.approx(0.0025, rel=1e-12)            # fJ to 1pf x 1V^2 = pJ
    assert sky130.power(3.25) == pytest.approx(3.25, rel=1e-12)              # nW to 1nW

    ihp = library_header("sg13g2", "typ_1p20V_25C")
    assert ihp.power(3.25) == pytest.approx(3250.0, rel=1e-12)               # nW to 1pW

    # the grids' largest transition, and the step check's: default_max_transition in ps
    assert sky130.max_transition_ps == pytest.approx(1500.0, rel=1e-12)      # 1.5 in 1ns
    assert ihp.max_transition_ps == pytest.approx(2507.4, rel=1e-12)         # 2.5074 in 1ns


def test_units_of_a_header_in_ps_ff_and_uw():
    header = read_library_header(CASES / "header.lib")
    assert header.time(1234.5) == pytest.approx(1234.5, rel=1e-12)          # ps to 1ps
    assert header.capacitance(4.11) == pytest.approx(4.11, rel=1e-12)       # fF to 1ff
    assert header.energy(2.5) == pytest.approx(2.5, rel=1e-12)              # fJ to 1ff x 1V^2 = fJ
    assert header.power(3.25) == pytest.approx(0.00325, rel=1e-12)          # nW to 1uW
    assert header.max_transition_ps == pytest.approx(900.0, rel=1e-12)      # 900 in 1ps

    # the kit's VDD stays as given, VSS is added
    assert header.voltage_map == (("VDD", 1.45), ("GND", 0.0), ("VSS", 0.0))


def test_energy_unit_follows_the_voltage_unit(tmp_path):
    path = tmp_path / "millivolt.lib"
    path.write_text((CASES / "header.lib").read_text().replace('voltage_unit : "1V";', 'voltage_unit : "1mV";'))
    header = read_library_header(path)
    assert header.units["voltage_unit"].si == 1e-3
    assert header.energy(2.5) == pytest.approx(2.5e6, rel=1e-12)           # fJ to 1ff x (1mV)^2 = 1e-21 J


def test_written_numbers_are_converted():
    header = read_library_header(CASES / "header.lib")
    text = render_library("sky130hd", "tt_025C_1v80", [hand_nand2()], header, "hand")
    assert 'cell_rise (delay_2x3) {\n          index_1 ("20, 300");\n          index_2 ("1.5, 6, 24");' in text
    assert "cell_leakage_power : 0.00175;" in text                         # mean of 0.5 ... 3.25 nW in uW
    assert "rise_capacitance : 2.31;" in text and "capacitance : 2.45;" in text

    typical = library_header("sky130hd", "tt_025C_1v80")
    text = render_library("sky130hd", "tt_025C_1v80", [hand_nand2()], typical, "hand")
    assert 'index_1 ("0.02, 0.3");' in text and 'index_2 ("0.0015, 0.006, 0.024");' in text
    assert "cell_leakage_power : 1.75;" in text


# failures

def test_garbled_header_names_the_file(tmp_path):
    with pytest.raises(HeaderError, match=r"garbled\.lib: Liberty header does not parse"):
        read_library_header(CASES / "garbled.lib")

    no_cell = tmp_path / "no_cell.lib"
    no_cell.write_text("library (hand) {\n  time_unit : \"1ns\";\n}\n")
    with pytest.raises(KitError, match=r"no_cell\.lib: no cell group"):
        read_library_header(no_cell)


@pytest.mark.parametrize("top", ["celllib (hand)", "library (hand, other)", "library ()"])
def test_top_group_that_is_not_one_library_is_refused(tmp_path, top):
    text = (CASES / "header.lib").read_text()
    changed, count = re.subn(r"(?m)^library\s*\([^)]*\)", top, text)
    assert count == 1
    path = tmp_path / "top.lib"
    path.write_text(changed)
    with pytest.raises(HeaderError, match=r"top\.lib: the header is not one library group"):
        read_library_header(path)


@pytest.mark.parametrize("key", REQUIRED)
def test_missing_key_names_file_and_key(tmp_path, key):
    lines = (CASES / "header.lib").read_text().splitlines(keepends=True)
    kept = [line for line in lines if not re.match(rf"\s*{key}\s*[:(]", line)]
    assert len(kept) == len(lines) - 1
    path = tmp_path / "missing.lib"
    path.write_text("".join(kept))
    with pytest.raises(HeaderError, match=rf"missing\.lib: Liberty header has no {key}$"):
        read_library_header(path)


@pytest.mark.parametrize("key, value, message", [
    ("time_unit", '"1 fortnight"', "time_unit '1 fortnight' is not understood"),
    ("leakage_power_unit", '"1nV"', "leakage_power_unit '1nV' is not understood"),
    ("capacitive_load_unit", "(1, nf)", "capacitive_load_unit .* is not understood"),
    ("capacitive_load_unit", "(0, ff)", "capacitive_load_unit .* is not understood"),
    ("slew_derate_from_library", "0", r"slew_derate_from_library = 0(\.0)? is not positive"),
    ("delay_model", "polynomial", "delay_model 'polynomial' is not table_lookup"),
    ("nom_voltage", "high", "nom_voltage = .* is not a number"),
    ("default_operating_conditions", "other", "default_operating_conditions 'other' names no"),
])
def test_bad_value_names_file_and_key(tmp_path, key, value, message):
    text = (CASES / "header.lib").read_text()
    changed, count = re.subn(rf"(?m)^(\s*{key})\s*(:.*|\(.*\));$",
                             lambda match: f"{match.group(1)} {value};" if value.startswith("(")
                             else f"{match.group(1)} : {value};", text)
    assert count == 1
    path = tmp_path / "bad.lib"
    path.write_text(changed)
    with pytest.raises(HeaderError, match=rf"bad\.lib: .*{message}"):
        read_library_header(path)


def test_bad_cells_are_refused():
    header = read_library_header(CASES / "header.lib")
    short = hand_nand2()
    short.arcs[0].cell_fall.values.pop()
    with pytest.raises(LibertyError, match="cell hand_nand2 arc A cell_fall: values have rows of"):
        render_library("sky130hd", "tt_025C_1v80", [short], header, "hand")
    stray = hand_nand2()
    stray.arcs[1].related_pin = "C"
    with pytest.raises(LibertyError, match="related pin is not an input"):
        render_library("sky130hd", "tt_025C_1v80", [stray], header, "hand")
    with pytest.raises(LibertyError, match="no cell to write"):
        render_library("sky130hd", "tt_025C_1v80", [], header, "hand")
    with pytest.raises(LibertyError, match="cannot stand in a Liberty comment"):
        render_library("sky130hd", "tt_025C_1v80", [hand_inv()], header, "make */")


def set_pin(index, name, value):
    return lambda cell: setattr(cell.inputs[index], name, value)


def set_area(value):
    return lambda cell: setattr(cell, "area", value)


def set_entry(pin, table_name, value):
    def change(cell):
        getattr(cell.arcs["AB".index(pin)], table_name).values[1][2] = value
    return change


# each bad figure alone, the rest of hand_nand2 as written above
@pytest.mark.parametrize("change, message", [
    pytest.param(set_pin(0, "rise_capacitance", -0.001), r"pin A rise = -0\.001 fF is not a capacitance",
                 id="negative_capacitance"),
    pytest.param(set_pin(1, "fall_capacitance", float("nan")), r"pin B fall = nan fF is not a capacitance",
                 id="nan_capacitance"),
    pytest.param(set_pin(0, "rise_capacitance", float("inf")), r"pin A capacitance = inf fF is not a capacitance",
                 id="infinite_capacitance"),
    pytest.param(set_area(0.0), r"area 0\.0 is not positive", id="zero_area"),
    pytest.param(set_area(-3.75), r"area -3\.75 is not positive", id="negative_area"),
    pytest.param(set_area(float("nan")), r"area nan is not positive", id="nan_area"),
    pytest.param(set_area(float("inf")), r"area inf is not positive", id="infinite_area"),
    pytest.param(set_entry("A", "cell_fall", float("nan")), r"arc A cell_fall: non-finite number nan",
                 id="nan_delay"),
    pytest.param(set_entry("B", "rise_energy", float("inf")), r"arc B rise_power: non-finite number inf",
                 id="infinite_energy"),
])
def test_bad_figure_of_a_cell_is_refused_with_its_name(change, message):
    header = read_library_header(CASES / "header.lib")
    cell = hand_nand2()
    change(cell)
    with pytest.raises(LibertyError, match=rf"^cell hand_nand2 {message}"):
        render_library("sky130hd", "tt_025C_1v80", [hand_inv(), cell], header, "hand")


def test_figures_at_their_limits_are_written():
    # a pin of no capacitance and a small area pass, and so does a negative fall energy (an input
    # edge can push charge back into the supply)
    header = read_library_header(CASES / "header.lib")
    cell = hand_nand2()
    cell.inputs[0].rise_capacitance = 0.0
    cell.area = 0.01
    cell.arcs[0].fall_energy.values[0][0] = -3.78
    text = render_library("sky130hd", "tt_025C_1v80", [cell], header, "hand")
    assert "area : 0.01;" in text and "rise_capacitance : 0;" in text
    output = select_pin(select_cell(parse_liberty(text), "hand_nand2"), "Y")
    power = [group for group in output.get_groups("internal_power") if plain(group["related_pin"]) == "A"]
    assert power[0].get_group("fall_power").get_array("values")[0][0] == -3.78      # fJ in fJ


# max_capacitance

@pytest.mark.parametrize("source, unit, expected", [
    ("sky130hd", (1.0, "pf"), "4.99654"),
    ("sg13g2", (1.0, "pf"), "4.99654"),
    ("header.lib", (1.0, "ff"), "4996.54"),
])
def test_max_capacitance_is_the_last_load_by_hand(source, unit, expected):
    # 4996.54321 fF is 4.99654321 pF, cut to the index's six digits
    if source.endswith(".lib"):
        header = read_library_header(CASES / source)
    else:
        header = library_header(source, dict(TYPICAL)[source])
    assert header.capacitive_load_unit == unit
    text = render_library("sky130hd", "tt_025C_1v80", [wide_buf(4996.54321)], header, "hand")
    assert f"      max_capacitance : {expected};\n" in text

    output = text.split('pin ("X")')[1]
    loads = re.findall(r'index_2 \("([^"]*)"\)', output)
    assert len(loads) == 6 and {axis.split(", ")[-1] for axis in loads} == {expected}
    found = select_pin(select_cell(parse_liberty(text), "hand_buf"), "X")
    assert found["max_capacitance"] == float(expected)


@pytest.mark.parametrize("largest", [(24.0, 24.5), (24.5, 24.0)])
def test_max_capacitance_is_the_least_of_the_arcs(largest):
    header = read_library_header(CASES / "header.lib")
    cell = hand_nand2()
    cell.arcs = [arc("A", "negative_unate", 20.0, index_2=(1.5, 6.0, largest[0])),
                 arc("B", "negative_unate", 24.0, index_2=(2.0, 8.0, largest[1]))]
    text = render_library("sky130hd", "tt_025C_1v80", [cell], header, "hand")
    assert re.findall(r"max_capacitance : (\S+);", text) == ["24"]


def test_cell_without_arc_has_no_max_capacitance():
    header = read_library_header(CASES / "header.lib")
    cell = hand_inv()
    cell.arcs = []
    with pytest.raises(LibertyError, match="cell hand_inv has no arc, so its output has no max_capacitance"):
        render_library("sky130hd", "tt_025C_1v80", [cell], header, "hand")


@pytest.mark.parametrize("table_name, liberty_name", [
    ("cell_fall", "cell_fall"),
    ("rise_transition", "rise_transition"),
    ("fall_transition", "fall_transition"),
    ("rise_energy", "rise_power"),
    ("fall_energy", "fall_power"),
])
def test_load_axis_that_disagrees_within_an_arc_is_refused(table_name, liberty_name):
    header = read_library_header(CASES / "header.lib")
    cell = hand_inv()
    getattr(cell.arcs[0], table_name).index_2[-1] = 25.0
    with pytest.raises(LibertyError, match=rf"cell hand_inv arc A {liberty_name}: load axis "
                                           rf"\[1\.5, 6\.0, 25\.0\] differs from cell_rise's"):
        render_library("sky130hd", "tt_025C_1v80", [cell], header, "hand")


# the written library

@pytest.mark.parametrize("kit_name, corner", TYPICAL)
def test_library_text_names_generator_and_supplies(tmp_path, kit_name, corner):
    path = write(kit_name, corner, tmp_path)
    lines = path.read_text().splitlines()
    assert lines[0] == f"/* Generated by OSRIC's characteriser: python -m osric characterise --kit {kit_name}"
    assert f"library ({library_name(kit_name, corner)}) {{" in lines
    assert library_name("sky130hd", "tt_025C_1v80") == "osric_sky130hd_tt_025C_1v80"
    assert library_path("sg13g2", "typ_1p20V_25C") == Path("build/lib/sg13g2/typ_1p20V_25C.lib")
    nominal = library_header(kit_name, corner).nom_voltage
    assert f"  voltage_map (VDD, {nominal:g});" in lines
    assert "  voltage_map (VSS, 0);" in lines


@pytest.mark.parametrize("kit_name, corner", TYPICAL)
def test_round_trip_through_liberty_parser(tmp_path, kit_name, corner):
    cell = hand_nand2()
    header = library_header(kit_name, corner)
    library = parse_liberty(write(kit_name, corner, tmp_path).read_text())
    assert plain(library.args[0]) == library_name(kit_name, corner)
    supplies = {plain(name): value for name, value in library.get_attributes("voltage_map")}
    assert supplies["VDD"] == pytest.approx(header.nom_voltage) and supplies["VSS"] == 0

    found = select_cell(library, cell.name)
    assert found["area"] == pytest.approx(cell.area)
    for pin in cell.inputs:
        read = select_pin(found, pin.name)
        assert read["rise_capacitance"] == pytest.approx(header.capacitance(pin.rise_capacitance), rel=1e-6)
        assert read["fall_capacitance"] == pytest.approx(header.capacitance(pin.fall_capacitance), rel=1e-6)

    output = select_pin(found, cell.output)
    for source in cell.arcs:
        timing = select_timing_group(output, source.related_pin)
        assert plain(timing["timing_sense"]) == source.timing_sense
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            group = timing.get_group(name)
            expected = getattr(source, name)
            assert group.get_array("index_1")[0] == pytest.approx([header.time(v) for v in expected.index_1])
            assert group.get_array("index_2")[0] == pytest.approx([header.capacitance(v) for v in expected.index_2])
            read = group.get_array("values") / header.time(1.0)
            assert read.shape == (2, 3)
            assert read == pytest.approx(np.array(expected.values), rel=1e-6)

        # rise and fall, rows and columns, stay where they were
        timing_rise = timing.get_group("cell_rise").get_array("values")
        assert not np.allclose(timing_rise, timing.get_group("cell_fall").get_array("values"))
        assert not np.allclose(timing_rise[:, :2], timing_rise[:2, :2].T)

        power = [group for group in output.get_groups("internal_power")
                 if plain(group["related_pin"]) == source.related_pin]
        assert len(power) == 1
        for name, energy in (("rise_power", source.rise_energy), ("fall_power", source.fall_energy)):
            read = power[0].get_group(name).get_array("values") / header.energy(1.0)
            assert read == pytest.approx(np.array(energy.values), rel=1e-6)

    states = {plain(group["when"]): group["value"] for group in found.get_groups("leakage_power")}
    assert states == pytest.approx({state.when: header.power(state.value) for state in cell.leakage}, rel=1e-6)
    mean = sum(state.value for state in cell.leakage) / len(cell.leakage)
    assert found["cell_leakage_power"] == pytest.approx(header.power(mean), rel=1e-6)


# OpenSTA and Yosys

STA_SCRIPT = """read_liberty {library}
puts "osric supply VDD [sta::liberty_supply_exists VDD]"
puts "osric supply VSS [sta::liberty_supply_exists VSS]"
puts "osric supply NOSUCH [sta::liberty_supply_exists NOSUCH]"
read_verilog {verilog}
link_design nand_top
set_input_transition {transition} [get_ports {{a b}}]
set_load {load} [get_ports y]
report_dcalc -from u1/A -to u1/Y -digits 6
puts "osric done"
"""


def run_sta(folder, library, header):
    script = folder / "read.tcl"
    # the last grid point of arc A, in the library's units
    script.write_text(STA_SCRIPT.format(library=library, verilog=CASES / "nand_top.v",
                                        transition=header.time(300.0), load=header.capacitance(24.0)))
    return run_tool(["sta", "-no_init", "-no_splash", "-exit", str(script)], folder)


@pytest.mark.parametrize("kit_name, corner", TYPICAL)
def test_opensta_reads_the_library_cleanly_and_finds_vdd(tmp_path, kit_name, corner):
    assert shutil.which("sta"), "sta (OpenSTA) is not on PATH"
    cell = hand_nand2()
    header = library_header(kit_name, corner)
    library = write(kit_name, corner, tmp_path, [cell])
    status, log = run_sta(tmp_path, library, header)
    assert status == 0, log
    assert not COMPLAINT.search(log), log
    assert "osric done" in log
    assert "osric supply VDD 1" in log and "osric supply VSS 1" in log
    assert "osric supply NOSUCH 0" in log

    # OpenSTA's table lookup at the grid corner gives our numbers back in its units
    delays = [float(value) for value in re.findall(r"^Delay = (\S+)", log, flags=re.MULTILINE)]
    slews = [float(value) for value in re.findall(r"^Slew = (\S+)", log, flags=re.MULTILINE)]
    source = cell.arcs[0]
    assert delays == pytest.approx([header.time(source.cell_fall.values[1][2]),
                                    header.time(source.cell_rise.values[1][2])], rel=1e-5)
    assert slews == pytest.approx([header.time(source.fall_transition.values[1][2]),
                                   header.time(source.rise_transition.values[1][2])], rel=1e-5)


@pytest.mark.parametrize("kit_name, corner", TYPICAL)
def test_opensta_sees_no_vdd_without_our_entry(tmp_path, kit_name, corner):
    header = library_header(kit_name, corner)
    library = write(kit_name, corner, tmp_path)
    text = library.read_text()
    stripped = text.replace(f"  voltage_map (VDD, {header.nom_voltage:g});\n", "")
    assert stripped != text
    library.write_text(stripped)
    status, log = run_sta(tmp_path, library, header)
    assert status == 0, log
    assert "osric supply VDD 0" in log


LIMIT_SCRIPT = """read_liberty {library}
read_verilog {verilog}
link_design {top}
set_input_transition {transition} [get_ports a]
set_load {load} [get_ports x]
puts "osric violators"
report_check_types -max_capacitance -violators -digits 6
puts "osric every pin"
report_check_types -max_capacitance -digits 6
puts "osric done"
"""
LIMIT_ROW = re.compile(r"u1/X\s+(\S+)\s+(\S+)\s+(\S+) \((VIOLATED|MET)\)")
LIMIT_FRAME = re.compile(r"|max capacitance|Pin\s+Limit\s+Cap\s+Slack|-+")


def limit_rows(section, log):
    rows = []
    for line in section.splitlines():
        line = line.strip()
        row = LIMIT_ROW.fullmatch(line)
        if row:
            rows.append((float(row[1]), float(row[2]), float(row[3]), row[4]))
        else:
            assert LIMIT_FRAME.fullmatch(line), f"OpenSTA line {line!r} cannot be read\n{log}"
    return rows


def check_capacitance(folder, library, header, load, verilog=CASES / "buf_top.v", top="buf_top"):
    """u1/X's rows of report_check_types -max_capacitance, violators and every pin, at load in library units."""
    script = folder / "limit.tcl"
    script.write_text(LIMIT_SCRIPT.format(library=library, verilog=verilog, top=top,
                                          transition=header.time(90.0), load=f"{load:.9g}"))
    status, log = run_tool(["sta", "-no_init", "-no_splash", "-exit", str(script)], folder)
    assert status == 0, log
    assert not COMPLAINT.search(log), log
    match = re.search(r"^osric violators\n(.*)^osric every pin\n(.*)^osric done$", log, flags=re.MULTILINE | re.DOTALL)
    assert match, log
    return limit_rows(match[1], log), limit_rows(match[2], log)


# OpenSTA's -violators compares the slack with zero to within 1 fF, so a pin up to 1 fF past its
# limit is no violator. The tables run to 2500 fF to put 0.1% either side at 2.5 fF, clear of that.

@pytest.mark.parametrize("kit_name, corner", TYPICAL)
def test_opensta_checks_max_capacitance_just_under_and_past(tmp_path, kit_name, corner):
    header = library_header(kit_name, corner)
    library = write(kit_name, corner, tmp_path, [wide_buf(2500.0)])
    limit = header.capacitance(2500.0)

    violators, every = check_capacitance(tmp_path, library, header, 0.999 * limit)
    assert violators == []
    assert len(every) == 1
    assert every[0][:2] == pytest.approx((limit, 0.999 * limit), rel=1e-5)
    assert every[0][2] > 0 and every[0][3] == "MET"

    violators, every = check_capacitance(tmp_path, library, header, 1.001 * limit)
    assert violators == every and len(violators) == 1
    assert violators[0][:2] == pytest.approx((limit, 1.001 * limit), rel=1e-5)
    assert violators[0][2] < 0 and violators[0][3] == "VIOLATED"


@pytest.mark.parametrize("kit_name, corner", TYPICAL)
def test_opensta_checks_no_capacitance_without_our_max_capacitance(tmp_path, kit_name, corner):
    header = library_header(kit_name, corner)
    library = write(kit_name, corner, tmp_path, [wide_buf(2500.0)])
    far = 10 * header.capacitance(2500.0)
    violators, _ = check_capacitance(tmp_path, library, header, far)
    assert len(violators) == 1

    # the header's default_max_capacitance stays in, and the load is past it too
    text = library.read_text()
    stripped, count = re.subn(r"(?m)^ +max_capacitance : \S+;\n", "", text)
    assert count == 1
    library.write_text(stripped)
    assert far > dict(header.defaults).get("default_max_capacitance", 0)
    assert check_capacitance(tmp_path, library, header, far) == ([], [])


@pytest.mark.parametrize("kit_name, corner, buffer", [("sky130hd", "tt_025C_1v80", "sky130_fd_sc_hd__buf_8"),
                                                     ("sg13g2", "typ_1p20V_25C", "sg13g2_buf_8")])
def test_opensta_flags_twice_the_largest_load_of_our_buffer(tmp_path, kit_name, corner, buffer):
    # the committed library of each kit, whose buffer drives twice the last load of its tables
    library = Path(__file__).parents[1] / "lib" / kit_name / f"{corner}.lib"
    pin = select_pin(select_cell(parse_liberty(library.read_text()), buffer), "X")
    largest = max(float(text) for group in pin.get_groups("timing")
                  for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
                  for text in group.get_group(name)["index_2"][0].value.split(","))
    assert pin["max_capacitance"] == largest

    verilog = tmp_path / "buffer_top.v"
    verilog.write_text(f"module buffer_top (a, x);\n  input a;\n  output x;\n  {buffer} u1 (.A(a), .X(x));\nendmodule\n")
    violators, _ = check_capacitance(tmp_path, library, library_header(kit_name, corner), 2 * largest,
                                     verilog, "buffer_top")
    assert len(violators) == 1 and violators[0][3] == "VIOLATED"
    assert violators[0][:3] == pytest.approx((largest, 2 * largest, -largest), rel=1e-5)


@pytest.mark.parametrize("kit_name, corner", TYPICAL)
def test_yosys_reads_the_library(tmp_path, kit_name, corner):
    library = write(kit_name, corner, tmp_path)
    status, log = run_tool(["yosys", "-p", f"read_liberty -lib {library}"], tmp_path)
    assert status == 0, log
    assert not COMPLAINT.search(log), log
    assert "Imported 1 cell types from liberty file." in log


@pytest.mark.parametrize("kit_name, corner", TYPICAL)
def test_abc_maps_a_design_onto_the_library(tmp_path, kit_name, corner):
    library = write(kit_name, corner, tmp_path, [hand_inv(), hand_nand2(), hand_buf()])
    text = library.read_text()
    assert "lu_table_template (delay_2x3)" in text and "lu_table_template (delay_3x2)" in text
    script = (f"read_verilog {CASES / 'and_or.v'}; read_liberty -lib {library}; synth -top and_or; "
              f"abc -liberty {library}; opt_clean; stat -liberty {library}")
    status, log = run_tool(["yosys", "-p", script], tmp_path)
    assert status == 0, log
    # ABC's note that the network has no latches is no complaint about the library
    assert not [line for line in log.splitlines()
                if re.match(r"\s*(Warning|ERROR)", line) and "network is combinational" not in line], log
    mapped = re.findall(r"^\s+\d+\s+\S+\s+(\S+)$", log.split("Printing statistics")[-1], flags=re.MULTILINE)
    assert {"hand_inv", "hand_nand2"} <= set(mapped), log


# when groups

def hand_a21oi():
    """B1 with a plain group over its three side states and a when group each; A1 and A2 plain."""
    b1 = [arc("B1", "negative_unate", first) for first in (31.0, 24.0, 27.0, 31.0)]
    for index, (group, when) in enumerate(zip(b1[1:], ("!A1&!A2", "!A1&A2", "A1&!A2"))):
        group.when = when
        group.rise_energy = table((20.0, 300.0), (1.5, 6.0, 24.0), 1.0 + index, 0.25, 0.5)
    return Cell("hand_a21oi", 4.5, [InputPin("A1", 2.1, 2.0), InputPin("A2", 2.2, 2.05), InputPin("B1", 2.4, 2.3)],
                "Y", "!((A1&A2)|B1)", [arc("A1", "negative_unate", 20.0), arc("A2", "negative_unate", 22.0), *b1],
                [Leakage("!A1&!A2&!B1", 0.5), Leakage("A1&A2&B1", 0.75)])


def test_when_groups_are_written_beside_the_plain_group(tmp_path):
    kit_name, corner = TYPICAL[0]
    cell = hand_a21oi()
    header = library_header(kit_name, corner)
    library = parse_liberty(write(kit_name, corner, tmp_path, [cell]).read_text())
    output = select_pin(select_cell(library, cell.name), "Y")
    groups = [group for group in output.get_groups("timing") if plain(group["related_pin"]) == "B1"]
    whens = [plain(group.get("when", "")) for group in groups]
    assert whens == ["", "!A1&!A2", "!A1&A2", "A1&!A2"]
    for group, source in zip(groups, cell.arcs[2:]):
        read = group.get_group("cell_rise").get_array("values") / header.time(1.0)
        assert read == pytest.approx(np.array(source.cell_rise.values), rel=1e-6)
    # one internal_power group a pin, the plain group's
    power = [group for group in output.get_groups("internal_power") if plain(group["related_pin"]) == "B1"]
    assert len(power) == 1
    read = power[0].get_group("rise_power").get_array("values") / header.energy(1.0)
    assert read == pytest.approx(np.array(cell.arcs[2].rise_energy.values), rel=1e-6)


def test_when_group_without_a_plain_group_is_refused():
    header = read_library_header(CASES / "header.lib")
    cell = hand_a21oi()
    del cell.arcs[2]
    with pytest.raises(LibertyError, match="cell hand_a21oi arc B1: timing groups with when and none for every"):
        render_library("sky130hd", "tt_025C_1v80", [cell], header, "hand")


@pytest.mark.parametrize("index", [2, 3])
def test_second_group_of_one_condition_is_refused(index):
    header = read_library_header(CASES / "header.lib")
    cell = hand_a21oi()
    cell.arcs.append(arc("B1", "negative_unate", 40.0))
    cell.arcs[-1].when = cell.arcs[index].when
    with pytest.raises(LibertyError, match="a second negative_unate timing group of the same pin and condition"):
        render_library("sky130hd", "tt_025C_1v80", [cell], header, "hand")


def hand_mux2i():
    """S with a group of each sense and no when, as the characteriser writes a select pin."""
    cell = Cell("hand_mux2i", 6.0, [InputPin("A0", 2.0, 2.1), InputPin("A1", 2.1, 2.0), InputPin("S", 3.0, 3.1)],
                "Y", "(!A0&!S) | (!A1&S)",
                [arc("A0", "negative_unate", 20.0), arc("A1", "negative_unate", 21.0),
                 arc("S", "negative_unate", 22.0), arc("S", "positive_unate", 35.0)],
                [Leakage("!A0&!A1&!S", 0.5)])
    cell.arcs[3].rise_energy, cell.arcs[3].fall_energy = cell.arcs[2].rise_energy, cell.arcs[2].fall_energy
    return cell


def test_groups_of_both_senses_share_one_internal_power(tmp_path):
    kit_name, corner = TYPICAL[0]
    cell = hand_mux2i()
    library = parse_liberty(write(kit_name, corner, tmp_path, [cell]).read_text())
    output = select_pin(select_cell(library, cell.name), "Y")
    senses = [plain(group["timing_sense"]) for group in output.get_groups("timing")
              if plain(group["related_pin"]) == "S"]
    assert senses == ["negative_unate", "positive_unate"]
    assert len([group for group in output.get_groups("internal_power") if plain(group["related_pin"]) == "S"]) == 1


def test_groups_without_when_whose_energies_differ_are_refused():
    header = read_library_header(CASES / "header.lib")
    cell = hand_mux2i()
    cell.arcs[3].fall_energy = table((20.0, 300.0), (1.5, 6.0, 24.0), 9.0, 0.5, 0.125)
    with pytest.raises(LibertyError, match="cell hand_mux2i arc S: its energies differ from those of the pin's"):
        render_library("sky130hd", "tt_025C_1v80", [cell], header, "hand")


def sta_on_one_cell(folder, kit_name, corner, cell, commands):
    """OpenSTA's log of commands on one instance u1 of cell, whose pins are ports of the same names in
    lower case, at a 20 ps input transition and 1.5 fF on the output."""
    header = library_header(kit_name, corner)
    library = write(kit_name, corner, folder, [cell])
    inputs = [pin.name.lower() for pin in cell.inputs]
    output = cell.output.lower()
    ports = ", ".join(inputs + [output])
    connections = ", ".join(f".{pin}({pin.lower()})" for pin in [item.name for item in cell.inputs] + [cell.output])
    verilog = folder / "top.v"
    verilog.write_text(f"module top ({ports});\n  input {', '.join(inputs)};\n  output {output};\n"
                       f"  {cell.name} u1 ({connections});\nendmodule\n")
    script = folder / "top.tcl"
    script.write_text(f"read_liberty {library}\nread_verilog {verilog}\nlink_design top\n"
                      f"set_input_transition {header.time(20.0)} [get_ports {{{' '.join(inputs)}}}]\n"
                      f"set_load {header.capacitance(1.5)} [get_ports {output}]\n{commands}\nputs \"osric done\"\n")
    status, log = run_tool(["sta", "-no_init", "-no_splash", "-exit", str(script)], folder)
    assert status == 0, log
    assert not COMPLAINT.search(log), log
    assert "osric done" in log
    return header, log


@pytest.mark.parametrize("kit_name, corner", TYPICAL)
def test_opensta_times_each_edge_of_a_select_pin_by_its_own_group(tmp_path, kit_name, corner):
    # S falling makes Y rise only in the negative group (22 ps at the first entry), S rising makes
    # Y rise only in the positive one (35 ps); a non_unate group would give 35 ps to both
    header, log = sta_on_one_cell(tmp_path, kit_name, corner, hand_mux2i(),
                                  "report_checks -unconstrained -rise_from [get_ports s] -rise_to [get_ports y] "
                                  "-digits 6 -format end\n"
                                  "report_checks -unconstrained -fall_from [get_ports s] -rise_to [get_ports y] "
                                  "-digits 6 -format end")
    arrivals = [float(value) for value in re.findall(r"^y \(output\)\s+\S+\s+(\S+)", log, flags=re.MULTILINE)]
    assert arrivals == pytest.approx([header.time(35.0), header.time(22.0)], rel=1e-5), log


@pytest.mark.parametrize("kit_name, corner", TYPICAL)
def test_opensta_reads_when_groups_cleanly_and_takes_the_slowest(tmp_path, kit_name, corner):
    # the plain group of B1 is the slowest (31 ps at the first entry), the when groups are faster
    header, log = sta_on_one_cell(tmp_path, kit_name, corner, hand_a21oi(),
                                  "report_dcalc -from u1/B1 -to u1/Y -digits 6")
    delays = [float(value) for value in re.findall(r"^Delay = (\S+)", log, flags=re.MULTILINE)]
    # first entry of each group: cell_rise = first, cell_fall = first + 9
    assert max(delays) == pytest.approx(header.time(31.0 + 9.0), rel=1e-5)
    assert header.time(24.0) == pytest.approx(min(delays), rel=1e-5)


# planted fault

def test_arcs_swapped_fault_swaps_rise_and_fall_of_o2bb2ai_2_only(tmp_path):
    import importlib.util
    assert shutil.which("patch"), "patch is not on PATH"
    repository = Path(__file__).parent.parent
    patch = repository / "tests" / "faults" / "arcs_swapped.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    copy = tmp_path / "copy"
    (copy / "osric" / "liberty").mkdir(parents=True)
    shutil.copy(repository / "osric" / "liberty" / "writer.py", copy / "osric" / "liberty" / "writer.py")
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(patch)], cwd=copy, check=True)
    location = importlib.util.spec_from_file_location("osric.liberty.arcs_swapped",
                                                      copy / "osric" / "liberty" / "writer.py")
    patched = importlib.util.module_from_spec(location)
    location.loader.exec_module(patched)

    header = read_library_header(CASES / "header.lib")

    def cells():
        faulted = hand_nand2()
        faulted.name = "sky130_fd_sc_hd__o2bb2ai_2"
        return [hand_inv(), faulted]

    clean = parse_liberty(render_library("sky130hd", "tt_025C_1v80", cells(), header, "hand"))
    planted = parse_liberty(patched.render_library("sky130hd", "tt_025C_1v80", cells(), header, "hand"))
    for name, swapped in (("hand_inv", False), ("sky130_fd_sc_hd__o2bb2ai_2", True)):
        before = select_pin(select_cell(clean, name), "Y").get_groups("timing")
        after = select_pin(select_cell(planted, name), "Y").get_groups("timing")
        for one, other in zip(before, after):
            rise, fall = (one.get_group(table).get_array("values") for table in ("cell_rise", "cell_fall"))
            if swapped:
                assert not np.allclose(rise, fall)
                assert other.get_group("cell_rise").get_array("values") == pytest.approx(fall)
                assert other.get_group("cell_fall").get_array("values") == pytest.approx(rise)
            else:
                assert other.get_group("cell_rise").get_array("values") == pytest.approx(rise)
            assert (other.get_group("rise_transition").get_array("values")
                    == pytest.approx(one.get_group("rise_transition").get_array("values")))
