import pytest

from iccii_osc import trim


def test_share_ends():
    assert trim.share(0) == pytest.approx(0.54)
    assert trim.share(31) == pytest.approx(1.749)


def test_bits_lsb_first():
    assert trim.bits(1) == [1, 0, 0, 0, 0]
    assert trim.bits(16) == [0, 0, 0, 0, 1]
    assert trim.bits(12) == [0, 0, 1, 1, 0]


def test_predict_direction():
    # 10% low in frequency needs 1.235 times G1: from code 12 (1.008) to 1.244, code 18
    assert trim.predict(12, 90e3) == 18
    # 20% high needs G1 / 1.44: 0.700, code 4
    assert trim.predict(12, 120e3) == 4
    assert trim.predict(12, 100e3) == 12


def test_predict_clamps():
    assert trim.predict(12, 50e3) == 31
    assert trim.predict(12, 200e3) == 0


@pytest.mark.parametrize("code", [-1, 32])
def test_code_out_of_range(code):
    with pytest.raises(ValueError):
        trim.share(code)


def test_predict_rejects_zero_frequency():
    with pytest.raises(ValueError):
        trim.predict(12, 0.0)
