"""Model sections expanded into the deck in place of the .lib line."""

import concurrent.futures
import dataclasses
import os
from pathlib import Path

import pytest

from osric import kits
from osric.cells import decks, kitcells, measure
from osric.spice.run import SpiceError, run_batch

CASES = Path(os.path.abspath(Path(__file__).parent / "cases" / "sections"))
INVERTERS = {"sky130hd": "sky130_fd_sc_hd__inv_2", "sg13g2": "sg13g2_inv_1"}
LIBRARIES = {"sky130hd": "libs.tech/combined/sky130.lib.spice", "sg13g2": "libs.tech/ngspice/models/cornerMOSlv.lib"}
TYPICAL = {"sky130hd": "tt", "sg13g2": "mos_tt"}
SLOW_FAST = [("sky130hd", "ss"), ("sky130hd", "ff"), ("sg13g2", "mos_ss"), ("sg13g2", "mos_ff")]

# top_first + 10 inner_first + 100 inner_part = 1 + 40 + 600 ohms across 1 V
NESTED_DECK = """* nested model library
{models}
r1 1 0 {{top_first + 10 * inner_first + 100 * inner_part}}
v1 1 0 1
.control
op
echo "osric p current $&v1#branch"
quit
.endc
.end
"""
NESTED_CURRENT = -1 / 641


def lib_line(kit):
    item = kitcells.corner(kit)
    return f".lib {kits.kit_path(kit, item.models)} {item.section}"


def body(text):
    """The expansion without its comment line, which names the section."""
    lines = text.splitlines()
    assert lines[0].startswith("* section ")
    return lines[1:]


def keyword_lines(text, keyword):
    return [line for line in body(text) if line.split()[0].lower() == keyword]


@pytest.fixture(scope="module")
def setups(tmp_path_factory):
    build = tmp_path_factory.mktemp("sections")
    return {kit: measure.prepare(kit, cell, build) for kit, cell in INVERTERS.items()}


@pytest.fixture(scope="module")
def leakage_logs(setups):
    """Each inverter's leakage deck through the .lib line and through the expansion, side by side."""
    jobs = {}
    for kit, setup in setups.items():
        jobs[kit, "line"] = dataclasses.replace(setup, models=lib_line(kit))
        jobs[kit, "expanded"] = setup
    with concurrent.futures.ThreadPoolExecutor(len(jobs)) as pool:
        futures = {name: pool.submit(measure.run_session, setup, decks.leakage_deck(setup), f"{name[0]} {name[1]}")
                   for name, setup in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


# the kits

def test_deck_reads_the_files_of_the_lib_line(setups):
    for kit, setup in setups.items():
        folder = measure._run_folder(setup)
        through_line = kitcells.deck_files(decks.logic_deck(dataclasses.replace(setup, models=lib_line(kit))),
                                           setup.spiceinit, folder)
        expanded = kitcells.deck_files(decks.logic_deck(setup), setup.spiceinit, folder)
        library = kits.kit_path(kit, LIBRARIES[kit]).resolve()
        assert through_line[0] == library
        assert expanded == through_line[1:]


def test_leakage_the_same_both_ways(setups, leakage_logs):
    for kit, setup in setups.items():
        sources = [name.lower() for name in [*setup.ports.supplies, *setup.ports.inputs]]
        expected = {f"v{index}": sources for index in range(len(decks.vectors(setup)))}
        found = {way: measure.parse_log(leakage_logs[kit, way], expected, f"{kit} {way}", {})
                 for way in ("line", "expanded")}
        assert found["line"] == found["expanded"]
        assert len(found["line"]) == 2 and any(value != 0 for value in found["line"]["v0"].values())


def test_sky130_typical_section():
    text = kitcells.models("sky130hd")
    library = kits.kit_path("sky130hd", LIBRARIES["sky130hd"])
    assert text.splitlines()[0] == f"* section tt of {library}"
    assert keyword_lines(text, ".param")[0] == ".param MC_MM_SWITCH=0"
    assert len(keyword_lines(text, ".param")) == 5
    includes = [Path(line.split()[1]) for line in keyword_lines(text, ".include")]
    assert len(includes) == 13 and len(body(text)) == 18
    assert includes[0] == library.parent / "continuous" / "parameters_fet_tt.spice"
    assert includes[-1] == library.parent / "rescap" / "res_typical__cap_typical__lin.spice"
    assert all(path.is_absolute() and path.is_file() for path in includes)


def test_sg13g2_typical_section():
    text = kitcells.models("sg13g2")
    library = kits.kit_path("sg13g2", LIBRARIES["sg13g2"])
    assert text.splitlines()[0] == f"* section mos_tt of {library}"
    # 17 nmos and 17 pmos parameters and 2 of the varicap, indented as IHP writes them
    assert len(keyword_lines(text, ".param")) == 36
    assert keyword_lines(text, ".param")[0] == "  .param sg13g2_lv_nmos_vfbo   = 1.0"
    assert keyword_lines(text, ".include") == [f".include {library.parent / 'sg13g2_moslv_mod.lib'}"]
    assert len(body(text)) == 37


@pytest.mark.parametrize("kit, section", SLOW_FAST)
def test_slow_and_fast_sections(kit, section):
    text = kitcells.kit_section(kit, LIBRARIES[kit], section)
    typical = kitcells.kit_section(kit, LIBRARIES[kit], TYPICAL[kit])
    assert text.splitlines()[0].startswith(f"* section {section} of ")
    assert body(text) != body(typical)


def test_section_name_in_any_case():
    upper = kitcells.kit_section("sky130hd", LIBRARIES["sky130hd"], "TT")
    assert body(upper) == body(kitcells.models("sky130hd"))


@pytest.mark.parametrize("kit", sorted(LIBRARIES))
@pytest.mark.parametrize("section", ["nosection", "t"])
def test_missing_section_names_section_and_file(kit, section):
    # "t" is a prefix of the typical section's name and must not match it
    with pytest.raises(kitcells.CellError, match=rf"{Path(LIBRARIES[kit]).name} has no .lib section {section}$"):
        kitcells.kit_section(kit, LIBRARIES[kit], section)


def test_missing_library_names_file():
    with pytest.raises(kits.KitError, match="nokit.lib.spice does not exist"):
        kitcells.kit_section("sky130hd", "libs.tech/combined/nokit.lib.spice", "tt")
    with pytest.raises(kitcells.CellError, match="nokit.lib does not exist"):
        kitcells.section_text(CASES / "nokit.lib", "typical")


# libraries of our own

def test_nested_section_expands_in_place():
    text = kitcells.section_text(CASES / "top.lib", "typical")
    assert text.splitlines()[0] == f"* section typical of {CASES / 'top.lib'}"
    assert body(text) == ["  .param top_first=1",
                          ".param inner_first=4",
                          f".include {CASES / 'nested' / 'part.sp'}",
                          "  .PARAM top_second=2",
                          "+ top_third=3",
                          f".include {CASES / 'part.sp'}"]


def test_include_resolves_against_its_own_folder():
    # both folders hold a part.sp; the nested library's include names the one beside it
    includes = keyword_lines(kitcells.section_text(CASES / "top.lib", "typical"), ".include")
    assert includes[0] == f".include {CASES / 'nested' / 'part.sp'}"
    assert includes[1] == f".include {CASES / 'part.sp'}"


def test_expanded_text_keeps_the_cache_key_files():
    text = kitcells.section_text(CASES / "top.lib", "typical")
    files = kitcells.deck_files(text, "", CASES)
    assert files == [(CASES / "nested" / "part.sp").resolve(), (CASES / "part.sp").resolve()]


@pytest.mark.parametrize("section, trail", [
    ("one", "cycle.lib one -> .*cycle.lib two -> .*cycle.lib one$"),
    ("self", "cycle.lib self -> .*cycle.lib SELF$"),
])
def test_cycle_of_lib_lines_fails(section, trail):
    with pytest.raises(kitcells.CellError, match=f"section .* reads itself through .lib lines: .*{trail}"):
        kitcells.section_text(CASES / "cycle.lib", section)


def test_same_section_twice_is_no_cycle():
    assert body(kitcells.section_text(CASES / "cycle.lib", "twice")) == [".param leaf=7"] * 2


@pytest.mark.parametrize("section, message", [
    ("unended", "section unended of .*garbled.lib has no .endl before section missing"),
    ("tail", "section tail of .*garbled.lib has no .endl$"),
    ("missing", "model library .*nested/nofile.lib does not exist; read by section missing of .*garbled.lib"),
    ("lost", "section lost of .*garbled.lib includes .*sections/nofile.sp, which does not exist"),
    ("bare", "section bare of .*garbled.lib: '.include' names no file"),
])
def test_garbled_library_fails_clearly(section, message):
    with pytest.raises(kitcells.CellError, match=message):
        kitcells.section_text(CASES / "garbled.lib", section)


def nested_current(tmp_path, models, name):
    log = run_batch(NESTED_DECK.format(models=models), tmp_path / name)
    return measure.parse_log(log, {"p": ["current"]}, f"nested library {name}", {})["p"]["current"]


def test_nested_library_in_ngspice(tmp_path):
    line = nested_current(tmp_path, f".lib {CASES / 'top.lib'} unshadowed", "line")
    expanded = nested_current(tmp_path, kitcells.section_text(CASES / "top.lib", "unshadowed"), "expanded")
    assert line == expanded == pytest.approx(NESTED_CURRENT, rel=1e-5)


@pytest.mark.xfail(raises=SpiceError, strict=True,
                   reason="through the .lib line ngspice 45 takes the nested library's 'part.sp' from the outer "
                          "library's folder before its own, so inner_part is undefined and ngspice exits 1")
def test_nested_library_with_a_shadowed_include_in_ngspice(tmp_path):
    line = nested_current(tmp_path, f".lib {CASES / 'top.lib'} typical", "line")
    expanded = nested_current(tmp_path, kitcells.section_text(CASES / "top.lib", "typical"), "expanded")
    assert line == expanded == pytest.approx(NESTED_CURRENT, rel=1e-5)
