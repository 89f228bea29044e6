"""The trim bank's law: G1 as a share of its nominal value for each code."""

G_BASE = 0.59
G_UNIT = 0.0461
CODES = range(32)
NOMINAL_CODE = 9
# The untrimmed frequency at tt and the core's R3 and C2 in the same run (wake and model benches at tt)
TT_UNTRIMMED_HZ = 95.40e3
TT_R3_KOHM = 63.71
TT_C2_PF = 20.00


def share(code):
    if code not in CODES:
        raise ValueError(f"trim code {code} is outside 0 to 31")
    return G_BASE + G_UNIT * code


def predict(code, frequency_hz, target_hz=100e3):
    """The code whose G1 brings frequency_hz, measured at code, nearest to target_hz (f goes as sqrt(G1))."""
    if frequency_hz <= 0:
        raise ValueError("frequency must be positive")
    wanted = share(code) * (target_hz / frequency_hz) ** 2
    return min(CODES, key=lambda other: abs(share(other) - wanted))


def bits(code):
    share(code)
    return [(code >> bit) & 1 for bit in range(5)]


def start_code(r3_kohm, c2_pf, target_hz=100e3):
    """The code that the bank's law predicts at a corner from the core's R3 and C2 alone, with the
    frequency at the nominal code going as 1 / (R3 C2) from its value at tt."""
    if not (r3_kohm > 0 and c2_pf > 0):
        raise ValueError("R3 and C2 must be positive")
    untrimmed = TT_UNTRIMMED_HZ * (TT_R3_KOHM * TT_C2_PF) / (r3_kohm * c2_pf)
    return predict(NOMINAL_CODE, untrimmed, target_hz)
