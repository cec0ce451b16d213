from osric.__main__ import main


def test_bench_refuses_unknown_kit(capsys):
    assert main(["bench", "wires", "--kit", "nokit"]) == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_report_needs_results_when_told_to_read_them(tmp_path, capsys):
    assert main(["report", "--kit", "sky130hd", "--from-results", "--build", str(tmp_path)]) == 1
    assert "results.json does not exist" in capsys.readouterr().err


def test_wire_bench_needs_a_kit(capsys):
    assert main(["bench", "wires"]) == 1
    assert "the wire bench needs --kit" in capsys.readouterr().err


def test_scale_bench_prints_figures_and_fails_on_a_bad_size(capsys):
    assert main(["bench", "scale", "--nodes", "100"]) == 0
    output = capsys.readouterr().out
    assert "scale_100_moment_rel_err = " in output and "scale_100_peak_mib = " in output
    assert main(["bench", "scale", "--nodes", "3"]) == 1
    assert "scale run of 3 nodes exited 1" in capsys.readouterr().err
