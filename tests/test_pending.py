"""The pending check: no row may name an accuracy gate or a locked row."""

import shutil
from pathlib import Path

import pytest

from osric.__main__ import main
from osric.pending import PendingError, accuracy_row, check, guarded_rows, read_pending

ROOT = Path(__file__).parents[1]


@pytest.fixture
def project(tmp_path):
    """A copy of the project's signoff folder with its pending list."""
    folder = tmp_path / "signoff"
    shutil.copytree(ROOT / "signoff", folder)
    return folder


def add_row(folder, row):
    pending = folder / "pending"
    pending.write_text(pending.read_text() + row + "\n")
    return pending


def test_project_list_passes():
    lines, passed = check(ROOT / "signoff" / "pending", ROOT / "signoff")
    assert passed, lines
    names, guarded = guarded_rows(ROOT / "signoff")
    assert names == {"sky130hd", "sg13g2"}
    kinds = {(entry.configuration, entry.row): entry.why for entry in guarded}
    assert kinds[("sky130hd", "wire_nets")] == "locked specification row"
    assert kinds[("sg13g2", "spef_elmore")] == "accuracy row"
    assert ("sg13g2", "spef_warnings") not in kinds


@pytest.mark.parametrize("row, why", [
    ("sky130hd:spec:orthogonal_delay", "locked specification row sky130hd:spec:orthogonal_delay"),
    ("sg13g2:spec:wire_nets/schematic", "locked specification row sg13g2:spec:wire_nets"),
    ("sg13g2:spec:spef_elmore", "accuracy row sg13g2:spec:spef_elmore"),
    ("sky130hd:spec:falling_mirror", "accuracy row sky130hd:spec:falling_mirror"),
    ("sky130hd:arcs", "signoff's arcs check"),
    ("sg13g2:arcs:sg13g2_buf_8/typ_1p20V_25C/cell_rise", "signoff's arcs check"),
    ("sg13g2:reference", "signoff's reference check"),
    ("sky130hd-corners:reference:ss_100C_1v60", "signoff's reference check"),
])
def test_row_naming_a_gate_is_refused(project, row, why):
    pending = add_row(project, f"{row}  not met yet")
    lines, passed = check(pending, project)
    assert not passed
    assert len(lines) == 2 and lines[1].endswith(f"{row} names the {why}" if "spec" in row else f"{row} names {why}")


@pytest.mark.parametrize("row", ["*:spec:spef_*", "sky130hd:spec:*", "sg13g2:spec", "*:arcs", "sky*:reference:*",
                                 "sg13g2:*:spef_elmore", "*:*"])
def test_wildcard_row_covering_a_gate_is_refused(project, row):
    lines, passed = check(add_row(project, f"{row}  not met yet"), project)
    assert not passed, lines


@pytest.mark.parametrize("row", ["sky130hd:spec:branched_nets", "sg13g2:spec:spef_warnings",
                                 "sky130hd:spec:extraction_checks", "sky130hd:spec:stale_miss_rows",
                                 "sg13g2:goals:core_area_um2", "sky130hd:liberty:sky130_fd_sc_hd__buf_8/tt_025C_1v80/present",
                                 "osric:miss:sky130hd/met1_1mm/arcs", "nokit:arcs"])
def test_count_and_own_rows_may_stand(project, row):
    lines, passed = check(add_row(project, f"{row}  not met yet"), project)
    assert passed, lines


@pytest.mark.parametrize("row", ["osric:median:sky130hd/sky130_fd_sc_hd__mux2i_4", "osric:median", "*:median",
                                 "sg13g2:median:sg13g2_inv_1", "osric:med*:sg13g2", "osric:*"])
def test_row_naming_the_median_gate_is_refused(project, row):
    lines, passed = check(add_row(project, f"{row}  over 25% against the kit's tables"), project)
    assert not passed
    assert lines[1].endswith(f"{row} names our median gate")


def test_left_out_cell_may_stand_under_the_key_of_a_missing_cell(project):
    row = ("sky130hd:liberty:sky130_fd_sc_hd__mux2i_4/tt_025C_1v80/present  left out of the written library, "
           "its median over 25%")
    lines, passed = check(add_row(project, row), project)
    assert passed, lines


@pytest.mark.parametrize("figure, bounds, gated", [
    ("wires.spef_cap_rel_err", {"max": 1e-4}, True),
    ("wires.orthogonal_delay_ratio", {"max": 1}, True),
    ("wires.extraction_error", {"max": 0.01}, True),
    ("wires.spef_cap_rel_err", {"min": 0}, False),
    ("wires.extraction_mismatches", {"max": 0}, False),
    ("wires.nets", {"min": 13}, False),
    ("wires.error_count", {"max": 0}, False),
])
def test_accuracy_row_by_figure(figure, bounds, gated):
    assert accuracy_row({"name": "row", "figure": figure, **bounds}) is gated


def test_both_orders_of_the_rows(project):
    # the refused row is reported wherever it stands in the list
    pending = project / "pending"
    text = pending.read_text()
    pending.write_text("sg13g2:spec:spef_elmore  first\n" + text + "sky130hd:spec:branched_nets  last\n")
    first, passed = check(pending, project)
    assert not passed and "spef_elmore" in first[1] and len(first) == 2
    pending.write_text("sky130hd:spec:branched_nets  first\n" + text + "sg13g2:spec:spef_elmore  last\n")
    last, passed = check(pending, project)
    assert not passed and "spef_elmore" in last[1] and len(last) == 2


def test_garbled_limits_file_fails(project):
    limits = project / "sky130hd.limits.toml"
    limits.write_text(limits.read_text().replace("[[spec]]", "[[spec]", 1))
    with pytest.raises(PendingError, match=r"sky130hd.limits.toml: not valid TOML"):
        check(project / "pending", project)


def test_limits_row_without_figure_fails(project):
    limits = project / "sg13g2.limits.toml"
    limits.write_text(limits.read_text().replace('figure = "wires.nets"\n', "", 1))
    with pytest.raises(PendingError, match=r"sg13g2.limits.toml: \[\[spec\]\] row 1 needs a name and a figure"):
        check(project / "pending", project)


def test_missing_pending_file_fails(project):
    (project / "pending").unlink()
    with pytest.raises(PendingError, match="pending: no such file"):
        check(project / "pending", project)


def test_missing_limits_files_fail(project):
    for path in project.glob("*.limits.toml"):
        path.unlink()
    with pytest.raises(PendingError, match="no locked limits file"):
        check(project / "pending", project)


def test_missing_include_fails(project):
    configuration = project / "sg13g2.toml"
    configuration.write_text(configuration.read_text().replace("sg13g2.limits.toml", "nokit.limits.toml"))
    with pytest.raises(PendingError, match="nokit.limits.toml: no such file"):
        check(project / "pending", project)


@pytest.mark.parametrize("row", ["sky130hd  no check named", "osric:todo:cell/x", "sky130hd::arcs  empty check"])
def test_unparsed_row_fails(project, row):
    with pytest.raises(PendingError, match="unparsed row"):
        read_pending(add_row(project, row))


def test_command_line(project, capsys):
    assert main(["pending", "--pending", str(project / "pending"), "--signoff", str(project)]) == 0
    assert "no row names an accuracy gate" in capsys.readouterr().out
    add_row(project, "*:reference  kit tables")
    assert main(["pending", "--pending", str(project / "pending"), "--signoff", str(project)]) == 1
    assert "*:reference names signoff's reference check" in capsys.readouterr().err
    (project / "pending").unlink()
    assert main(["pending", "--pending", str(project / "pending"), "--signoff", str(project)]) == 1
    assert "no such file" in capsys.readouterr().err



def test_limits_file_that_no_configuration_includes(project):
    # guarded under its own name, once, like an included one
    (project / "sg13g2.toml").unlink()
    names, guarded = guarded_rows(project)
    assert names == {"sky130hd", "sg13g2"}
    assert sum(entry.configuration == "sg13g2" for entry in guarded) == 10
    lines, passed = check(add_row(project, "sg13g2:spec:wire_nets  not met yet"), project)
    assert not passed, lines
