"""The per-cell median gate against the kit's tables, on hand-made reference tables."""

from fractions import Fraction
from pathlib import Path

import pytest

from osric.__main__ import main
from osric.liberty import library_cells
from osric.benches.median import BOUND, MedianError, check, default_paths, median, read_table

CASES = Path(__file__).parent / "cases" / "median"


def medians(name):
    return {cell: median(entries.errors) for cell, entries in read_table(CASES / name).items()}


def cell_line(lines, cell):
    return next(line for line in lines if line.startswith(cell + " "))


def test_bound_is_a_quarter():
    assert BOUND == Fraction(1, 4)


def test_hand_calculation():
    # mux2i_4, errors |own - kit| / |kit|:
    #   2.5 / 50 = 5%, 1 / 4 = 25% (kit -4 ps), 30 / 150 = 20%, 11 / 110 = 10%, 150 / 250 = 60%
    #   sorted 5, 10, 20, 25, 60, so the median is the third, 20%
    # o2bb2ai_2:
    #   3 / 30 = 10%, 4 / 20 = 20%, 15 / 60 = 25%, 30 / 100 = 30%, 700 / 1000 = 70%, 90 / 900 = 10%
    #   sorted 10, 10, 20, 25, 30, 70, so the median is (20 + 25) / 2 = 22.5%
    assert medians("hand.csv") == {"sky130_fd_sc_hd__mux2i_4": Fraction(1, 5),
                                   "sky130_fd_sc_hd__o2bb2ai_2": Fraction(9, 40)}
    lines, passed = check(CASES / "hand.csv", CASES / "hand.lib")
    assert passed, lines
    assert cell_line(lines, "sky130_fd_sc_hd__mux2i_4").split() == [
        "sky130_fd_sc_hd__mux2i_4", "20.00%", "5", "entries", "within", "25%"]
    assert cell_line(lines, "sky130_fd_sc_hd__o2bb2ai_2").split()[1:3] == ["22.50%", "6"]
    assert lines[-1].startswith("median: PASS")


def test_just_past_just_under_and_exactly_the_bound():
    # inv_2:   10 / 100 = 10%, 50.02 / 200 = 25.01%, 20 / 50 = 40%, median 25.01%
    # buf_8:   10 / 100 = 10%, 49.98 / 200 = 24.99%, 20 / 50 = 40%, median 24.99%
    # nand2_1: 5 / 100 = 5%, 10 / 40 = 25%, 6 / 10 = 60%, median exactly 25%
    assert medians("bound.csv") == {"sky130_fd_sc_hd__inv_2": Fraction(2501, 10000),
                                    "sky130_fd_sc_hd__buf_8": Fraction(2499, 10000),
                                    "sky130_fd_sc_hd__nand2_1": Fraction(1, 4)}
    lines, passed = check(CASES / "bound.csv", CASES / "bound.lib")
    assert not passed
    assert cell_line(lines, "sky130_fd_sc_hd__inv_2").split()[1::3] == ["25.01%", "over"]
    assert cell_line(lines, "sky130_fd_sc_hd__buf_8").split()[1::3] == ["24.99%", "within"]
    assert cell_line(lines, "sky130_fd_sc_hd__nand2_1").split()[1::3] == ["25.00%", "within"]
    assert lines[-1] == "median: FAIL, 1 of 3 cells over 25%: sky130_fd_sc_hd__inv_2 25.01%"


def test_table_cell_outside_the_library_is_a_note():
    lines, passed = check(CASES / "bound.csv", CASES / "bound_passing.lib")
    assert passed, lines
    assert lines[-2] == (f"note: sky130_fd_sc_hd__inv_2 has 3 entries in {CASES / 'bound.csv'}:2 but no cell group "
                         f"in {CASES / 'bound_passing.lib'}, so it is not judged")


@pytest.mark.parametrize("table", ["unequal_first.csv", "unequal_last.csv"])
def test_unequal_cells_in_both_orders(table):
    # nand2_1: 50%, 50%, 10%, median 50%; a21oi_1: 5%, 10%, 50%, median 10%
    lines, passed = check(CASES / table, CASES / "unequal.lib")
    assert not passed
    assert cell_line(lines, "sg13g2_nand2_1").split()[1::3] == ["50.00%", "over"]
    assert cell_line(lines, "sg13g2_a21oi_1").split()[1::3] == ["10.00%", "within"]
    assert lines[-1].startswith("median: FAIL, 1 of 2 cells over 25%: sg13g2_nand2_1 50.00%")


def test_even_count_takes_the_mean_of_the_middle_two():
    # inv_1: 10, 18, 30, 90%, median 24%, which the upper middle value alone would fail
    # buf_8: 10, 20, 32, 90%, median 26%, which the lower middle value alone would pass
    assert medians("even.csv") == {"sg13g2_inv_1": Fraction(6, 25), "sg13g2_buf_8": Fraction(13, 50)}
    lines, passed = check(CASES / "even.csv", CASES / "even.lib")
    assert not passed
    assert cell_line(lines, "sg13g2_inv_1").split()[1::3] == ["24.00%", "within"]
    assert cell_line(lines, "sg13g2_buf_8").split()[1::3] == ["26.00%", "over"]


def test_constraint_rows_are_left_out():
    # counted, the four constraint rows (300% each, one with a kit value of zero) would put the
    # median over; the three delay and transition rows are 5, 10 and 15%
    table = read_table(CASES / "constraint.csv")
    assert table["sg13g2_dfrbp_1"].constraints == 4
    assert median(table["sg13g2_dfrbp_1"].errors) == Fraction(1, 10)
    lines, passed = check(CASES / "constraint.csv", CASES / "constraint.lib")
    assert passed, lines
    assert cell_line(lines, "sg13g2_dfrbp_1").split()[1:3] == ["10.00%", "3"]
    assert "4 constraint entries" in lines[-2]


def test_library_cells_quoted_or_not_and_outside_comments():
    assert library_cells(CASES / "hand.lib") == ["sky130_fd_sc_hd__mux2i_4", "sky130_fd_sc_hd__o2bb2ai_2"]


@pytest.mark.parametrize("table, message", [
    ("empty.csv", r"empty.csv:1: empty file, where the header cell,arc,.*,kit_ps was expected"),
    ("header.csv", r"header.csv:1: header 'cell,arc,timing_type,table,index,own,kit' is not"),
    ("short_row.csv", r"short_row.csv:3: cell sky130_fd_sc_hd__o2bb2ai_2: 6 fields where 7 were expected"),
    ("not_a_number.csv", r"not_a_number.csv:3: cell sky130_fd_sc_hd__o2bb2ai_2: own_ps 'fast' is not a finite number"),
    ("kit_zero.csv", r"kit_zero.csv:3: cell sky130_fd_sc_hd__mux2i_4: kit_ps is zero in cell_fall of A0-Y"),
])
def test_bad_table_fails(table, message):
    with pytest.raises(MedianError, match=message):
        check(CASES / table, CASES / "hand.lib")


def test_missing_table_fails(tmp_path):
    with pytest.raises(MedianError, match=r"reference.csv: no such file"):
        check(tmp_path / "reference.csv", CASES / "hand.lib")


@pytest.mark.parametrize("old, new, message", [
    ("52.5,50", "nan,50", r":2: cell sky130_fd_sc_hd__mux2i_4: own_ps 'nan' is not a finite number"),
    ("52.5,50", "52.5,inf", r":2: cell sky130_fd_sc_hd__mux2i_4: kit_ps 'inf' is not a finite number"),
    ("52.5,50", "52.5,", r":2: cell sky130_fd_sc_hd__mux2i_4: kit_ps '' is not a finite number"),
    ("52.5,50", "5_2.5,50", r":2: cell sky130_fd_sc_hd__mux2i_4: own_ps '5_2.5' is not a finite number"),
    ("52.5,50", "52.5,50,1", r":2: cell sky130_fd_sc_hd__mux2i_4: 8 fields where 7 were expected"),
    ("cell_rise,0 0,52.5", "cell_rise,0 x,52.5", r":2: cell sky130_fd_sc_hd__mux2i_4: index '0 x' is not"),
    ("cell_rise,0 0,52.5", "rise_power,0 0,52.5", r":2: cell sky130_fd_sc_hd__mux2i_4: unknown table 'rise_power'"),
    ("sky130_fd_sc_hd__mux2i_4,A0-Y,combinational,cell_rise,0 0,52.5,50\n", "\n", r":2: cell \(none\): 0 fields"),
    ("sky130_fd_sc_hd__mux2i_4,A0-Y,combinational,cell_rise", ",A0-Y,combinational,cell_rise", r":2: row without"),
])
def test_garbled_row_fails(tmp_path, old, new, message):
    table = tmp_path / "reference.csv"
    table.write_text((CASES / "hand.csv").read_text().replace(old, new, 1))
    with pytest.raises(MedianError, match="reference.csv" + message):
        check(table, CASES / "hand.lib")


def test_header_alone_fails(tmp_path):
    table = tmp_path / "reference.csv"
    table.write_text((CASES / "hand.csv").read_text().splitlines()[0] + "\n")
    with pytest.raises(MedianError, match="reference.csv: no rows below the header"):
        check(table, CASES / "hand.lib")


def test_library_cell_absent_from_the_table_fails():
    with pytest.raises(MedianError, match=rf"absent.lib: cell sky130_fd_sc_hd__inv_2 has no delay or transition "
                                          rf"entry in .*hand.csv"):
        check(CASES / "hand.csv", CASES / "absent.lib")


def test_library_cell_with_only_constraint_rows_fails(tmp_path):
    table = tmp_path / "reference.csv"
    text = (CASES / "constraint.csv").read_text().splitlines()
    table.write_text("\n".join(text[:1] + text[4:]) + "\n")
    with pytest.raises(MedianError, match="constraint.lib: cell sg13g2_dfrbp_1 has no delay or transition entry"):
        check(table, CASES / "constraint.lib")


def test_missing_or_empty_library_fails(tmp_path):
    with pytest.raises(MedianError, match="tt_025C_1v80.lib: no such Liberty file"):
        check(CASES / "hand.csv", tmp_path / "tt_025C_1v80.lib")
    library = tmp_path / "empty.lib"
    library.write_text("library (empty) {\n}\n")
    with pytest.raises(MedianError, match="empty.lib: no cell group"):
        check(CASES / "hand.csv", library)


def test_default_paths_follow_the_kit():
    assert default_paths("sky130hd") == (Path("build/signoff/sky130hd/models/reference.tt_025C_1v80.csv"),
                                         Path("build/lib/sky130hd/tt_025C_1v80.lib"))
    assert default_paths("sg13g2", "out") == (Path("out/signoff/sg13g2/models/reference.typ_1p20V_25C.csv"),
                                              Path("out/lib/sg13g2/typ_1p20V_25C.lib"))


def test_command_line(tmp_path, capsys):
    arguments = ["median", "--kit", "sky130hd", "--csv", str(CASES / "hand.csv"), "--lib", str(CASES / "hand.lib")]
    assert main(arguments) == 0
    assert capsys.readouterr().out.splitlines()[-1].startswith("median: PASS")

    arguments = ["median", "--kit", "sky130hd", "--csv", str(CASES / "bound.csv"), "--lib", str(CASES / "bound.lib")]
    assert main(arguments) == 1
    assert "median: FAIL, 1 of 3 cells over 25%" in capsys.readouterr().err

    assert main(["median", "--kit", "sg13g2", "--build", str(tmp_path)]) == 1
    assert "sg13g2/models/reference.typ_1p20V_25C.csv: no such file" in capsys.readouterr().err

    assert main(["median", "--kit", "nokit"]) == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().err
