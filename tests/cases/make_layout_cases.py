"""Writes the Magic extraction files of the layout cases: python tests/cases/make_layout_cases.py [CASE ...]."""

import sys
import tempfile
from pathlib import Path

CASES = Path(__file__).resolve().parent
sys.path.insert(0, str(CASES.parents[1]))

from osric.layout import build_net, read_spec  # noqa: E402

HEADER = "# Written by Magic from {spec} and copied here by tests/cases/make_layout_cases.py\n"

# every case, or only those named (layout_fork layout_fork_ihp), so that the others keep their files
names = sys.argv[1:]
paths = [CASES / f"{name}.toml" for name in names] if names else sorted(CASES.glob("layout_*.toml"))
for spec_path in paths:
    if not spec_path.exists():
        sys.exit(f"{spec_path}: no such layout case")
for spec_path in paths:
    spec = read_spec(spec_path)
    with tempfile.TemporaryDirectory() as build:
        build_net(spec_path, build_root=build)
        folder = Path(build) / "nets" / spec.kit / spec.name
        for suffix in (".ext", ".res.ext"):
            text = (folder / f"{spec.name}{suffix}").read_text()
            (CASES / f"{spec.name}{suffix}").write_text(HEADER.format(spec=spec_path.name) + text)
    print(f"wrote {spec.name}.ext and {spec.name}.res.ext")
