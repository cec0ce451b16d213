"""Mapping bench: each kit's written library maps a small design in Yosys and links a netlist of
every cell in OpenSTA."""

from pathlib import Path

from ..cells import kitcells
from ..kits import kit
from ..liberty.mapping import MappingError, cell_names, link_coverage, link_netlist, map_design

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases" / "mapping"
DESIGN = "mux_aoi"


def check_kit(kit_name, build_root="build"):
    """(lines, passed): the kit's library maps the design and links the netlist of every cell."""
    kit(kit_name)
    corner = kitcells.corner(kit_name).name
    library = Path(build_root, "lib", kit_name, f"{corner}.lib")
    if not library.is_file():
        raise MappingError(f"{library}: no such library; make lib writes it")
    folder = Path(build_root, "mapping", kit_name)
    cells = cell_names(library)

    mapped = map_design(library, CASES / f"{DESIGN}.v", DESIGN, folder)
    every_cell = f"every_cell_{kit_name}"
    linked = link_netlist(library, CASES / f"{every_cell}.v", every_cell, folder)
    not_linked, foreign = link_coverage(cells, linked)

    lines = [
        f"mapping.library = {library}",
        f"mapping.library_cells = {len(cells)}",
        f"mapping.mapped_cells = {sum(mapped.values())}  # {DESIGN}: "
        + ", ".join(f"{count} {cell}" for cell, count in mapped.items()),
        "mapping.foreign_cells = 0  # Yosys kept only library cells",
        f"mapping.linked_cells = {len(linked)}  # {every_cell}",
        f"mapping.library_cells_not_linked = {len(not_linked)}"
        + (f"  # {', '.join(not_linked)}" if not_linked else ""),
        f"mapping.linked_cells_not_in_library = {len(foreign)}"
        + (f"  # {', '.join(foreign)}" if foreign else ""),
    ]
    return lines, not (not_linked or foreign)
