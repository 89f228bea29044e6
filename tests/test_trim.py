import pytest

from iccii_osc import trim


def test_share_ends():
    assert trim.share(0) == pytest.approx(0.59)
    assert trim.share(31) == pytest.approx(2.0191)


def test_bits_lsb_first():
    assert trim.bits(1) == [1, 0, 0, 0, 0]
    assert trim.bits(16) == [0, 0, 0, 0, 1]
    assert trim.bits(12) == [0, 0, 1, 1, 0]


def test_predict_direction():
    # 10% low in frequency needs 1.235 times G1: from code 9 (1.005) to 1.241, code 14
    assert trim.predict(9, 90e3) == 14
    # 20% high needs G1 / 1.44: 0.698, code 2
    assert trim.predict(9, 120e3) == 2
    assert trim.predict(9, 100e3) == 9


def test_predict_clamps():
    assert trim.predict(9, 50e3) == 31
    assert trim.predict(9, 200e3) == 0


@pytest.mark.parametrize("code", [-1, 32])
def test_code_out_of_range(code):
    with pytest.raises(ValueError):
        trim.share(code)


def test_predict_rejects_zero_frequency():
    with pytest.raises(ValueError):
        trim.predict(12, 0.0)


def test_start_code_at_the_corners():
    # R3 C2 of tt, and 1.1956 and 0.8097 times it (slow_cold and fast_hot): 95.4, 79.8 and 117.8 kHz
    assert trim.start_code(63.71, 20.0) == 11
    assert trim.start_code(63.71 * 1.0703, 20.0 * 1.1171) == 21
    assert trim.start_code(63.71 * 0.9115, 20.0 * 0.8883) == 3
    # a larger capacitor lowers the frequency and so raises the code, whichever of R3 and C2 moves
    assert trim.start_code(63.71, 22.0) == trim.start_code(70.08, 20.0) > 11


@pytest.mark.parametrize("r3, c2", [(0.0, 20.0), (63.7, -1.0), (float("nan"), 20.0)])
def test_start_code_rejects_bad_passives(r3, c2):
    with pytest.raises(ValueError):
        trim.start_code(r3, c2)
