import pytest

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


def test_step_check_needs_a_kit(capsys):
    assert main(["bench", "steps"]) == 1
    assert "the step check needs --kit" in capsys.readouterr().err


@pytest.mark.parametrize("arguments, message", [
    (["--kit", "sky130hd", "--kit", "sg13g2", "--cell", "sg13g2_inv_1"], "--cell needs exactly one --kit"),
    (["--kit", "sg13g2", "--jobs", "0"], "number of jobs must be a whole number of at least 1"),
    (["--kit", "nokit"], "nokit"),
])
def test_characterise_refuses_bad_arguments(capsys, arguments, message):
    assert main(["characterise", *arguments]) == 1
    assert message in capsys.readouterr().err


def test_scale_bench_prints_figures_and_fails_on_a_bad_size(capsys):
    assert main(["bench", "scale", "--nodes", "100"]) == 0
    output = capsys.readouterr().out
    assert "scale_100_moment_rel_err = " in output and "scale_100_peak_mib = " in output
    assert main(["bench", "scale", "--nodes", "3"]) == 1
    assert "scale run of 3 nodes exited 1" in capsys.readouterr().err
