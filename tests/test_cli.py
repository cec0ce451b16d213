from osric.__main__ import main


def test_bench_refuses_unknown_kit(capsys):
    assert main(["bench", "wires", "--kit", "nokit"]) == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_report_needs_results_when_told_to_read_them(tmp_path, capsys):
    assert main(["report", "--kit", "sky130hd", "--from-results", "--build", str(tmp_path)]) == 1
    assert "results.json does not exist" in capsys.readouterr().err
