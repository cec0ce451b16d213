"""Liberty libraries of the characterised cells."""

from .header import HeaderError, LibraryHeader, kit_liberty, library_cells, library_header, read_library_header
from .writer import LibertyError, library_name, library_path, render_library, write_library

__all__ = [
    "HeaderError",
    "LibertyError",
    "LibraryHeader",
    "kit_liberty",
    "library_cells",
    "library_header",
    "library_name",
    "library_path",
    "read_library_header",
    "render_library",
    "write_library",
]
