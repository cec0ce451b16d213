"""Rows of signoff/pending that may not stand: accuracy gates and locked rows."""

import fnmatch
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

# signoff's checks that judge our tables against ngspice and against the kit's own tables
GATED_CHECKS = ("arcs", "reference")

# our own accuracy gates, named as osric:CHECK or KIT:CHECK
OWN = "osric"
OWN_GATES = ("median",)

# a [[spec]] row whose max bounds one of these is an accuracy row of ours
ERROR_FIGURE = re.compile(r"(^|_)(err|error|ratio)$")
KEY = re.compile(r"([^:\s]+):([^:\s]+)(?::(\S+))?\Z")
VARIABLE = re.compile(r"\$\{?[A-Za-z_][A-Za-z0-9_]*\}?")


class PendingError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    number: int
    text: str
    name: str
    check: str
    item: str | None

    @property
    def key(self):
        return self.text.split()[0]

    @property
    def reason(self):
        return self.text.split(maxsplit=1)[1]


@dataclass(frozen=True)
class Guarded:
    configuration: str
    row: str
    why: str            # "locked specification row" or "accuracy row"


def _load(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise PendingError(f"{path}: no such file") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise PendingError(f"{path}: not valid TOML ({error})") from None


def _spec_rows(path, data):
    rows = data.get("spec", [])
    if not isinstance(rows, list) or not all(isinstance(row, dict) for row in rows):
        raise PendingError(f"{path}: [[spec]] must be a list of tables")
    for number, row in enumerate(rows, 1):
        if not isinstance(row.get("name"), str) or not isinstance(row.get("figure"), str):
            raise PendingError(f"{path}: [[spec]] row {number} needs a name and a figure")
    return rows


def accuracy_row(row):
    """A row whose max bounds an error or a bound ratio."""
    figure = row["figure"].rsplit(".", 1)[-1]
    return "max" in row and bool(ERROR_FIGURE.search(figure))


def _configuration_rows(root, path, seen=()):
    """(row, file) of a configuration and every file it includes, in include order."""
    if path in seen:
        raise PendingError(f"{path}: includes itself")
    data = _load(path)
    includes = data.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    if not isinstance(includes, list) or not all(isinstance(item, str) for item in includes):
        raise PendingError(f"{path}: include must be a path or a list of paths")
    found = []
    for include in includes:
        found += _configuration_rows(root, (root / include).resolve(), seen + (path,))
    return found + [(row, path) for row in _spec_rows(path, data)]


def guarded_rows(folder="signoff"):
    """The configuration names in folder, and every locked and accuracy row of each.

    A limits file that no configuration includes is guarded under its own name.
    """
    folder = Path(folder).resolve()
    paths = sorted(folder.glob("*.toml"))
    limits = [path for path in paths if path.name.endswith(".limits.toml")]
    if not limits:
        raise PendingError(f"{folder}: no locked limits file (*.limits.toml)")

    named = []
    for path in paths:
        if path in limits:
            continue
        name = _load(path).get("name", path.stem)
        if not isinstance(name, str):
            raise PendingError(f"{path}: name must be a string")
        named.append((VARIABLE.sub("*", name), _configuration_rows(folder.parent, path)))
    included = {source for _, rows in named for _, source in rows}
    named += [(path.name.removesuffix(".limits.toml"), _configuration_rows(folder.parent, path))
              for path in limits if path not in included]

    guarded = []
    for name, rows in named:
        for row, source in rows:
            if source.name.endswith(".limits.toml"):
                guarded.append(Guarded(name, row["name"], "locked specification row"))
            elif accuracy_row(row):
                guarded.append(Guarded(name, row["name"], "accuracy row"))
    return {name for name, _ in named}, guarded


def read_pending(path="signoff/pending"):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise PendingError(f"{path}: no such file") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        words = stripped.split(maxsplit=1)
        match = KEY.match(words[0])
        if not match or len(words) < 2:
            raise PendingError(f"{path}:{number}: unparsed row {stripped!r}; a row is NAME:CHECK[:ITEM] "
                               f"followed by its reason")
        rows.append(Row(number, stripped, *match.groups()))
    return rows


def _names_configuration(pattern, configuration):
    """A row's NAME covers the configuration with all its variants, or one variant of it."""
    return fnmatch.fnmatchcase(configuration, pattern) or fnmatch.fnmatchcase(pattern, configuration + "-*")


def _names_row(item, row):
    if item is None:
        return True
    return fnmatch.fnmatchcase(row, item) or item.startswith(row + "/")


def refused(rows, configurations, guarded):
    """(row, why) for each pending row that names an accuracy gate or a locked row."""
    found = []
    for row in rows:
        named = [name for name in configurations if _names_configuration(row.name, name)]
        own = [check for check in OWN_GATES if fnmatch.fnmatchcase(check, row.check)]
        if own and (named or fnmatch.fnmatchcase(OWN, row.name)):
            found.append((row, f"names our {own[0]} gate"))
            continue
        if not named:
            continue
        gated = [check for check in GATED_CHECKS if fnmatch.fnmatchcase(check, row.check)]
        if gated:
            found.append((row, f"names signoff's {gated[0]} check"))
            continue
        if not fnmatch.fnmatchcase("spec", row.check):
            continue
        hit = next((entry for entry in guarded
                    if entry.configuration in named and _names_row(row.item, entry.row)), None)
        if hit:
            found.append((row, f"names the {hit.why} {hit.configuration}:spec:{hit.row}"))
    return found


def check(pending="signoff/pending", folder="signoff"):
    """Lines to print and whether the list passes."""
    names, guarded = guarded_rows(folder)
    bad = refused(read_pending(pending), names, guarded)
    if bad:
        lines = ["pending: rows that may not stand, because an accuracy gate or a locked row is never pending:"]
        lines += [f"  {pending}:{row.number}: {row.key} {why}" for row, why in bad]
        return lines, False
    return [f"pending: no row names an accuracy gate or a locked row of {', '.join(sorted(names))} "
            f"({len(guarded)} rows guarded)"], True
