"""Yosys mapping and OpenSTA link of our libraries."""

import json
import os
from pathlib import Path

import pytest

from osric.__main__ import main
from osric.cells import kitcells
from osric.cells.model import Arc, Cell, InputPin, Table
from osric.kits import KitError
from osric.benches.mapping import check_kit
from osric.liberty import library_cells, mapping, write_library
from osric.liberty.mapping import MappingError, link_coverage, link_netlist, map_design, netlist_cells

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases"
DESIGN = CASES / "mapping" / "mux_aoi.v"
KITS = sorted(kitcells.CELLS)

# pins with their timing sense, output and function of each cell we characterise
CELLS = {
    "sky130_fd_sc_hd__buf_8": ({"A": "positive_unate"}, "X", "A"),
    "sky130_fd_sc_hd__inv_2": ({"A": "negative_unate"}, "Y", "!A"),
    "sky130_fd_sc_hd__nand2_1": ({"A": "negative_unate", "B": "negative_unate"}, "Y", "!(A&B)"),
    "sky130_fd_sc_hd__mux2i_4": ({"A0": "negative_unate", "A1": "negative_unate", "S": "non_unate"}, "Y",
                                 "!((A0&!S)|(A1&S))"),
    "sky130_fd_sc_hd__o2bb2ai_2": ({"A1_N": "positive_unate", "A2_N": "positive_unate", "B1": "negative_unate",
                                    "B2": "negative_unate"}, "Y", "(A1_N&A2_N)|(!B1&!B2)"),
    "sg13g2_buf_8": ({"A": "positive_unate"}, "X", "A"),
    "sg13g2_inv_1": ({"A": "negative_unate"}, "Y", "!A"),
    "sg13g2_nand2_1": ({"A": "negative_unate", "B": "negative_unate"}, "Y", "!(A&B)"),
    "sg13g2_a21oi_1": ({"A1": "negative_unate", "A2": "negative_unate", "B1": "negative_unate"}, "Y",
                       "!((A1&A2)|B1)"),
    "nokit_inv": ({"A": "negative_unate"}, "Y", "!A"),
}


def table(first):
    return Table([20.0, 300.0], [1.5, 6.0, 24.0],
                 [[first, first + 5.0, first + 12.0], [first + 30.0, first + 36.0, first + 45.0]])


def hand_cell(name):
    """A cell of CELLS with a timing group of every side state for each pin, and one with when for
    each pin that has a side input."""
    pins, output, function = CELLS[name]
    arcs = []
    for index, (pin, sense) in enumerate(pins.items()):
        arcs.append(Arc(pin, sense, table(20.0 + 4 * index), table(23.0 + 4 * index), table(12.0), table(10.0),
                        table(1.5), table(2.0)))
        others = [other for other in pins if other != pin]
        if others:
            arcs.append(Arc(pin, sense, table(18.0 + 4 * index), table(21.0 + 4 * index), table(11.0),
                            table(9.0), table(1.5), table(2.0), when=f"!{others[0]}"))
    return Cell(name, 2.5 + len(pins), [InputPin(pin, 2.0, 2.2) for pin in pins], output, function, arcs)


def hand_library(kit_name, path, names=None):
    """Our writer's library of the kit's header and hand-made cells, by default every cell that the
    kit's library holds."""
    corner = kitcells.corner(kit_name).name
    names = kitcells.written_cells(kit_name) if names is None else names
    return write_library(kit_name, corner, [hand_cell(name) for name in names], path, "hand")


def basic_cells(kit_name):
    """The buffer, the inverter and the NAND2 of the kit."""
    return kitcells.CELLS[kit_name][:3]


def sample(kit_name):
    return ROOT / "lib" / kit_name / f"{kitcells.corner(kit_name).name}.lib"


# mapping

@pytest.mark.parametrize("kit_name", KITS)
def test_design_maps_onto_three_library_cells(tmp_path, kit_name):
    names = basic_cells(kit_name)
    library = hand_library(kit_name, tmp_path / "three.lib", names)
    counts = map_design(library, DESIGN, "mux_aoi", tmp_path / "run")
    assert counts and set(counts) <= set(names), counts
    assert all(count > 0 for count in counts.values())
    netlist = json.loads((tmp_path / "run" / "mux_aoi.json").read_text())
    assert sum(counts.values()) == len(netlist["modules"]["mux_aoi"]["cells"])


@pytest.mark.parametrize("kit_name", KITS)
def test_committed_sample_maps_the_design(tmp_path, kit_name):
    # the library as make lib wrote it, with its every cell linked by OpenSTA as well
    counts = map_design(sample(kit_name), DESIGN, "mux_aoi", tmp_path)
    assert set(counts) <= set(library_cells(sample(kit_name)))
    every_cell = f"every_cell_{kit_name}"
    linked = link_netlist(sample(kit_name), CASES / "mapping" / f"{every_cell}.v", every_cell, tmp_path)
    assert link_coverage(library_cells(sample(kit_name)), linked) == ([], [])


def test_library_of_two_cell_classes_is_refused(tmp_path):
    library = hand_library("sg13g2", tmp_path / "two.lib", ["sg13g2_buf_8", "sg13g2_inv_1"])
    with pytest.raises(MappingError, match=r"yosys exited 1 .*Library with only 2 cell classes cannot be used"):
        map_design(library, DESIGN, "mux_aoi", tmp_path)


def test_yosys_warning_fails_the_mapping(tmp_path):
    library = hand_library("sg13g2", tmp_path / "three.lib", basic_cells("sg13g2"))
    with pytest.raises(MappingError, match=r"Warning: Wire undriven\.\\floating is used but has no driver"):
        map_design(library, CASES / "mapping" / "undriven.v", "undriven", tmp_path)


def module(cells, **attributes):
    return {"attributes": attributes, "cells": {f"u{index}": {"type": cell} for index, cell in enumerate(cells)}}


@pytest.mark.parametrize("modules, message", [
    ({"top": module(["inv", "nand2", "nokit_and2"])}, "cells the library does not define: nokit_and2"),
    ({"top": module(["inv", "$_AND_", "$_OR_"])}, r"Yosys internal cells: \$_AND_, \$_OR_"),
    ({"top": module(["inv", "pair"]), "pair": module(["inv", "inv"])}, "does not define: pair"),
    ({"top": module([]), "inv": module([], blackbox="1")}, "netlist of top holds no cell"),
    ({"other": module(["inv"])}, "mapped netlist has no module top"),
    ({"top": {"cells": {"u0": {}}}}, "instance u0 of top has no cell type"),
])
def test_netlist_check_refuses_foreign_internal_and_empty(modules, message):
    cells = ["inv", "nand2"]
    assert netlist_cells({"modules": {"top": module(["nand2", "inv", "inv"])}}, "top", cells) == {"inv": 2, "nand2": 1}
    with pytest.raises(MappingError, match=message):
        netlist_cells({"modules": modules}, "top", cells)


# link

@pytest.mark.parametrize("kit_name", KITS)
def test_netlist_of_every_cell_links(tmp_path, kit_name):
    library = hand_library(kit_name, tmp_path / "every.lib")
    top = f"every_cell_{kit_name}"
    linked = link_netlist(library, CASES / "mapping" / f"{top}.v", top, tmp_path)
    assert sorted(linked.values()) == sorted(kitcells.written_cells(kit_name))
    assert link_coverage(library_cells(library), linked) == ([], [])


def test_link_fails_naming_the_cell_the_library_lacks(tmp_path):
    library = hand_library("sg13g2", tmp_path / "short.lib", basic_cells("sg13g2"))
    with pytest.raises(MappingError, match=r"module sg13g2_a21oi_1 not found"):
        link_netlist(library, CASES / "mapping" / "every_cell_sg13g2.v", "every_cell_sg13g2", tmp_path)


def test_link_coverage_names_unlinked_and_foreign_cells(tmp_path):
    library = hand_library("sg13g2", tmp_path / "every.lib")
    linked = link_netlist(library, CASES / "mapping" / "hierarchical_sg13g2.v", "hierarchical_sg13g2", tmp_path)
    assert linked["u_pair/u_first"] == "sg13g2_inv_1" and linked["u_pair"] == "inverter_pair"
    assert link_coverage(library_cells(library), linked) == ([], ["inverter_pair"])

    assert link_coverage(["a", "b"], {"u1": "a"}) == (["b"], [])
    assert link_coverage(["a"], {"u1": "a", "u2": "b"}) == ([], ["b"])


@pytest.mark.parametrize("log, message", [
    ("osric instances 1\nosric instance u1 inv\n", "stopped before the end"),
    ("osric instances 2\nosric instance u1 inv\nosric done\n", "counted 2 instances and listed 1"),
    ("osric instances 1\nosric instance u1\nosric done\n", "'osric instance u1' cannot be read"),
    ("Warning 198: x.v line 3, module nand not found.\nosric instances 0\nosric done\n", "module nand not found"),
    ("osric instances 0\nosric done\n", "holds no instance"),
    ("osric instances 1\nosric instance u1 inv\nosric done\nextra\n", "line after the end"),
])
def test_garbled_link_output_is_refused(log, message):
    with pytest.raises(MappingError, match=message):
        mapping.parse_link(log, "link.log")


# bad inputs

def test_garbled_or_missing_library_fails(tmp_path):
    garbled = CASES / "liberty" / "garbled.lib"
    truncated = tmp_path / "truncated.lib"
    text = hand_library("sg13g2", tmp_path / "every.lib").read_text()
    truncated.write_text(text[:len(text) // 2])
    verilog = CASES / "mapping" / "every_cell_sg13g2.v"
    for library in (garbled, truncated):
        with pytest.raises(MappingError, match=rf"{library.name}: Liberty does not parse"):
            map_design(library, DESIGN, "mux_aoi", tmp_path)
        with pytest.raises(MappingError, match=rf"sta exited 1 linking every_cell_sg13g2 .*{library.name} line"):
            link_netlist(library, verilog, "every_cell_sg13g2", tmp_path)

    missing = tmp_path / "missing.lib"
    with pytest.raises(MappingError, match=r"missing\.lib: no such Liberty file"):
        map_design(missing, DESIGN, "mux_aoi", tmp_path)
    with pytest.raises(MappingError, match=r"missing\.lib: no such Liberty file"):
        link_netlist(missing, verilog, "every_cell_sg13g2", tmp_path)
    with pytest.raises(MappingError, match=r"typ_1p20V_25C\.lib: no such library; make lib writes it"):
        check_kit("sg13g2", tmp_path)


def test_missing_tool_and_time_out_fail(tmp_path, monkeypatch):
    library = hand_library("sg13g2", tmp_path / "three.lib", basic_cells("sg13g2"))
    monkeypatch.setattr(mapping, "TOOL_TIMEOUT_S", 0.001)
    with pytest.raises(MappingError, match=r"yosys did not finish mux_aoi\.ys within 0\.001 s"):
        map_design(library, DESIGN, "mux_aoi", tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MappingError, match="yosys is not on PATH"):
        map_design(library, DESIGN, "mux_aoi", tmp_path)
    with pytest.raises(MappingError, match="sta is not on PATH"):
        link_netlist(library, CASES / "mapping" / "every_cell_sg13g2.v", "every_cell_sg13g2", tmp_path)


# bench

@pytest.mark.parametrize("extra, passed", [([], True), (["nokit_inv"], False)])
def test_bench_wants_every_library_cell_linked(tmp_path, capsys, extra, passed):
    corner = kitcells.corner("sg13g2").name
    hand_library("sg13g2", tmp_path / "lib" / "sg13g2" / f"{corner}.lib", list(kitcells.CELLS["sg13g2"]) + extra)
    assert main(["bench", "mapping", "--kit", "sg13g2", "--build", str(tmp_path)]) == (0 if passed else 1)
    figures = dict(line.split(" = ", 1) for line in capsys.readouterr().out.splitlines())
    assert figures["mapping.linked_cells"] == "4  # every_cell_sg13g2"
    assert figures["mapping.linked_cells_not_in_library"] == "0"
    expected = "1  # nokit_inv" if extra else "0"
    assert figures["mapping.library_cells_not_linked"] == expected


def test_bench_refuses_nokit(capsys):
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        check_kit("nokit")
    assert main(["bench", "mapping", "--kit", "nokit"]) == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert main(["bench", "mapping"]) == 1
    assert "the mapping bench needs --kit" in capsys.readouterr().err


def test_library_rewritten_at_the_same_path_is_read_again(tmp_path):
    # Yosys would take the first library from its conversion cache, keyed by path and by an mtime
    # in whole seconds, so the rewritten file keeps the old mtime here
    library = hand_library("sg13g2", tmp_path / "same.lib", basic_cells("sg13g2"))
    assert map_design(library, DESIGN, "mux_aoi", tmp_path / "first")
    stamp = library.stat()
    text = library.read_text()
    nand = text.index('cell ("sg13g2_nand2_1")')
    broken = text[:nand] + text[nand:].replace('function : "!(A&B)";', "", 1)
    assert broken != text
    library.write_text(broken)
    os.utime(library, ns=(stamp.st_atime_ns, stamp.st_mtime_ns))
    with pytest.raises(MappingError):
        map_design(library, DESIGN, "mux_aoi", tmp_path / "second")


def test_same_library_maps_twice(tmp_path):
    # a second run at the same path must read the library again, not refuse Yosys's cached copy
    library = hand_library("sg13g2", tmp_path / "twice.lib", basic_cells("sg13g2"))
    first = map_design(library, DESIGN, "mux_aoi", tmp_path / "first")
    assert map_design(library, DESIGN, "mux_aoi", tmp_path / "second") == first


def test_bench_maps_into_a_relative_build_folder(tmp_path, monkeypatch, capsys):
    # make mapping runs from the project's root with the build folder given as "build"
    library = hand_library("sg13g2", tmp_path / "build" / "lib" / "sg13g2" / "typ_1p20V_25C.lib")
    assert library.is_file()
    monkeypatch.chdir(tmp_path)
    assert main(["bench", "mapping", "--kit", "sg13g2", "--build", "build"]) == 0
    assert "mapping.library_cells_not_linked = 0" in capsys.readouterr().out


# the caller's terminal

@pytest.mark.parametrize("term", [None, "", "dumb", "xterm"])
def test_bench_maps_whatever_terminal_the_caller_has(tmp_path, monkeypatch, capsys, term):
    # with TERM unset, empty or dumb, and a TMPDIR of 36 characters or more, yosys-abc's readline
    # scrolled its echo of the script's long path sideways and Yosys waited on it until the time-out
    if term is None:
        monkeypatch.delenv("TERM", raising=False)
    else:
        monkeypatch.setenv("TERM", term)
    monkeypatch.delenv("COLUMNS", raising=False)
    monkeypatch.setattr(mapping, "TOOL_TIMEOUT_S", 60)
    build = tmp_path / ("a_build_folder_whose_path_is_longer_than_a_terminal_line_" * 2)
    assert len(str(build / "mapping" / "sg13g2")) > 80
    hand_library("sg13g2", build / "lib" / "sg13g2" / f"{kitcells.corner('sg13g2').name}.lib")
    assert main(["bench", "mapping", "--kit", "sg13g2", "--build", str(build)]) == 0
    assert "mapping.library_cells_not_linked = 0" in capsys.readouterr().out


def test_tools_get_their_own_terminal_and_temporary_folder(monkeypatch, tmp_path):
    monkeypatch.setenv("TERM", "xterm-256color")
    monkeypatch.setenv("COLUMNS", "40")
    monkeypatch.setenv("TMPDIR", "/nowhere")
    environment = mapping.tool_environment(tmp_path)
    assert (environment["TERM"], environment["COLUMNS"], environment["TMPDIR"]) == ("dumb", "8192", str(tmp_path))
    assert environment["PATH"] == os.environ["PATH"]
