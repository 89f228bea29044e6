import pytest

from iccii_osc import spice


def test_dynamic_gmin_failure_with_true_gmin_fallback_passes():
    log = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
           "Note: Starting true gmin stepping\nNote: True gmin stepping completed\nalpha = 0.99\n")
    assert spice.FAILED.search(log) is None


def test_true_gmin_and_other_failures_void_the_run():
    for line in ("Warning: True gmin stepping failed", "Warning: source stepping failed",
                 "Error: no such vector alpha", "doAnalyses: TRAN:  Timestep too small"):
        assert spice.FAILED.search(f"Note: Starting true gmin stepping\n{line}\n") is not None


def test_bench_main_exits_with_the_status_or_fails_with_one_line(capsys):
    with pytest.raises(SystemExit) as done:
        spice.bench_main(lambda: 0, "some")
    assert done.value.code == 0

    def broken():
        raise spice.SimulationError("no deck")
    with pytest.raises(SystemExit) as done:
        spice.bench_main(broken, "some")
    assert done.value.code == 1
    assert capsys.readouterr().err == "some bench failed: no deck\n"

    def other():
        raise KeyError("x")
    with pytest.raises(KeyError):
        spice.bench_main(other, "some")
