"""Fails when a row of signoff/pending names a locked specification row."""

import fnmatch
import sys
import tomllib
from pathlib import Path

locked = {}
for path in Path("signoff").glob("*.limits.toml"):
    name = path.name.removesuffix(".limits.toml")
    locked[name] = [row["name"] for row in tomllib.loads(path.read_text()).get("spec", [])]
if not locked:
    sys.exit("CI: no locked limits file in signoff/")

bad = []
for number, line in enumerate(Path("signoff/pending").read_text().splitlines(), 1):
    text = line.strip()
    if not text or text.startswith("#"):
        continue
    parts = text.split()[0].split(":") + ["*", "*"]
    for config, rows in locked.items():
        if not fnmatch.fnmatch(config, parts[0]) or not fnmatch.fnmatch("spec", parts[1]):
            continue
        if any(fnmatch.fnmatch(row, parts[2]) or fnmatch.fnmatch(parts[2], row + "*") for row in rows):
            bad.append(f"signoff/pending:{number}: {text}")
if bad:
    print("CI: a pending row names a locked specification row:", *bad, sep="\n  ", file=sys.stderr)
    sys.exit(1)
print(f"CI: no pending row names a locked row of {', '.join(sorted(locked))}")
