"""Cut the stage test cells out of our sky130hd Liberty: python tests/cases/stages/cut_liberty.py"""

import re
from pathlib import Path

REPOSITORY = Path(__file__).parents[3]
SOURCE = Path("build/lib/sky130hd/tt_025C_1v80.lib")
TARGET = Path(__file__).parent / "sky130hd_stage_cells.lib"

# cell -> related pins whose timing groups are kept
CELLS = {
    "sky130_fd_sc_hd__buf_8": {"A"},
    "sky130_fd_sc_hd__inv_2": {"A"},
    "sky130_fd_sc_hd__o2bb2ai_2": {"A1_N"},
}
# power groups say nothing about delay
DROPPED = {"leakage_power", "internal_power"}


def groups(text):
    """(start of line, end, kind, name) of every group at the top level of text."""
    found, depth = [], 0
    for match in re.finditer(r'(\w+)\s*\(\s*"?([^")]*)"?\s*\)\s*\{|\{|\}', text):
        if match.group(0) == "}":
            depth -= 1
            if depth == 0:
                found.append((start, match.end(), kind, name))
        elif match.group(0) == "{":
            depth += 1
        else:
            if depth == 0:
                start = text.rfind("\n", 0, match.start()) + 1
                kind, name = match.group(1), match.group(2)
            depth += 1
    return found


def trim(text, keep):
    """text without the groups, at any depth, for which keep(kind, body) is false."""
    pieces, last = [], 0
    for start, end, kind, _ in groups(text):
        pieces.append(text[last:start])
        body = text[start:end]
        if keep(kind, body):
            opening = body.index("{") + 1
            pieces.append(body[:opening] + trim(body[opening:-1], keep) + "}")
            last = end
        else:
            last = end + 1 if text[end:end + 1] == "\n" else end
    return "".join(pieces) + text[last:]


def keeper(related_pins):
    def keep(kind, body):
        if kind in DROPPED:
            return False
        if kind == "timing":
            return re.search(r'related_pin\s*:\s*"(\w+)"', body).group(1) in related_pins
        return True
    return keep


def main():
    text = (REPOSITORY / SOURCE).read_text()
    opening = text.index("{", text.index("library (")) + 1
    body = text[opening:]
    cells = [group for group in groups(body) if group[2] == "cell"]
    pieces = [text[:opening], body[:cells[0][0]]]
    for start, end, _, name in cells:
        if name in CELLS:
            pieces.append(trim(body[start:end], keeper(CELLS[name])) + "\n\n")
    origin = (f"/* Cut from our own {SOURCE} by python tests/cases/stages/cut_liberty.py: the cells "
              f"{', '.join(CELLS)}, the timing groups of the related pins that script names, no power groups */\n")
    TARGET.write_text(origin + "".join(pieces).rstrip() + "\n}\n")


if __name__ == "__main__":
    main()
