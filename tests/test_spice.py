from iccii_osc import spice


def test_dynamic_gmin_failure_with_true_gmin_fallback_passes():
    log = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
           "Note: Starting true gmin stepping\nNote: True gmin stepping completed\nalpha = 0.99\n")
    assert spice.FAILED.search(log) is None


def test_true_gmin_and_other_failures_void_the_run():
    for line in ("Warning: True gmin stepping failed", "Warning: source stepping failed",
                 "Error: no such vector alpha", "doAnalyses: TRAN:  Timestep too small"):
        assert spice.FAILED.search(f"Note: Starting true gmin stepping\n{line}\n") is not None
