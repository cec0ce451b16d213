import pytest

from osric.bench import BenchError, Worst, read_listed_misses, summarise
from osric.sta import Worst as SpefWorst


def checks():
    found = {"elmore": Worst(), "moments": Worst(), "psd": Worst(least=True), "mirror": Worst()}
    for check in found.values():
        check.offer(0.0, "net")
    return found


def run(tmp_path, failed, listed):
    spef = {"error": SpefWorst(2e-8, "met1_1mm"), "elmore": SpefWorst(3e-8, "hand_tree"), "warnings": 0}
    return summarise("sky130hd", [], checks(), listed, tmp_path, failed, spef)


def test_unlisted_extraction_miss_is_counted(tmp_path):
    summary = run(tmp_path, {"met3_stem_tree": "net met3_stem_tree: extraction check failed at ..."}, {})
    assert summary["figures"]["extraction_mismatches"] == 1
    assert summary["figures"]["stale_miss_rows"] == 0
    assert summary["misses"] == [{"key": "osric:miss:sky130hd/met3_stem_tree/extraction",
                                  "reason": "net met3_stem_tree: extraction check failed at ..."}]


def test_listed_extraction_miss_is_not_counted(tmp_path):
    listed = {("met3_stem_tree", "extraction"): "resistor off by 3%"}
    summary = run(tmp_path, {"met3_stem_tree": "net met3_stem_tree: ..."}, listed)
    assert summary["figures"]["extraction_mismatches"] == 0
    assert summary["figures"]["stale_miss_rows"] == 0


def test_listed_extraction_miss_that_passes_is_stale(tmp_path):
    summary = run(tmp_path, {}, {("met3_stem_tree", "extraction"): "resistor off by 3%"})
    assert summary["figures"]["stale_miss_rows"] == 1
    assert summary["stale_rows"] == ["osric:miss:sky130hd/met3_stem_tree/extraction"]


def test_spef_figures_are_printed(tmp_path):
    summary = run(tmp_path, {}, {})
    assert summary["figures"]["spef_cap_rel_err"] == 2e-8
    assert summary["figures"]["spef_elmore_rel_err"] == 3e-8
    assert summary["figures"]["spef_warnings"] == 0
    assert summary["notes"]["spef_cap_rel_err"] == "met1_1mm"


def test_pending_reads_extraction_rows(tmp_path):
    path = tmp_path / "pending"
    path.write_text("osric:miss:sky130hd/met3_stem_tree/extraction  resistor off by 3%\n"
                    "osric:miss:sg13g2/metal2_1mm/oblique  no usable model\n")
    assert read_listed_misses(path, "sky130hd") == {("met3_stem_tree", "extraction"): "resistor off by 3%"}


def test_pending_refuses_an_unknown_method(tmp_path):
    path = tmp_path / "pending"
    path.write_text("osric:miss:sky130hd/met3_stem_tree/extracted  typo\n")
    with pytest.raises(BenchError, match="unknown method 'extracted'"):
        read_listed_misses(path, "sky130hd")
