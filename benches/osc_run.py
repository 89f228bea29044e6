"""One transient run of the whole macro from a long power-down, and the core's passives at the corner,
as the command benches need them."""

from iccii_osc import measure, spice, trim

RELEASE = 1e-6
EDGE = 5e-9
# A wake run holds the 25 cycles allowed for the wake-up, the 32 settled cycles of its figures and two
# cycles of margin, at 98 kHz, the lowest that a trimmed part may run at.
WAKE_STOP = RELEASE + 600e-6
# A frequency is read from a short run, from 50 us after release, once the kick's overshoot has gone
SHORT_FROM = RELEASE + 50e-6
SHORT_STOP = RELEASE + 150e-6


def body(code, vdd, extra=(), power_down=None):
    points = f"0 {{vdd}} {RELEASE - EDGE / 2:.4g} {{vdd}} {RELEASE + EDGE / 2:.4g} 0"
    if power_down is not None:
        points += f" {power_down - EDGE / 2:.6g} 0 {power_down + EDGE / 2:.6g} {{vdd}}"
    sources = ["VVDD vdd 0 {vdd}", f"VPD pd_src 0 pwl({points})"]
    sources += [f"VT{bit} t{bit}_src 0 {level * vdd:.4g}" for bit, level in enumerate(trim.bits(code))]
    return "\n".join(sources + list(extra) + [f".include {spice.ROOT / 'benches' / 'harness.spice'}"])


def transient(folder, name, code, stop, vdd, extra=(), power_down=None, max_step=50e-9):
    """Run from the operating point in power-down, release at RELEASE, and return the waveforms.
    extra holds more bench lines (a disturbance on OUT, for one). Where power_down is given, PD rises
    again then and the current from VCM is returned too."""
    names = ["out", "ready", "ivdd", "kick"]
    saves = "out ready vvdd#branch xdut.kick_ok"
    lets = ["let ivdd = -vvdd#branch"]
    columns = "v(out) v(ready) ivdd v(xdut.kick_ok)"
    if power_down is not None:
        names.append("ivcm")
        saves, columns = saves + " vvcm#branch", columns + " ivcm"
        lets.append("let ivcm = -vvcm#branch")
    control = [f"save {saves}", f"tran 20n {stop:.4g} 0 {max_step:.4g}", *lets, f"wrdata {name}.dat {columns}"]
    text = spice.deck(f"iccii_osc {name}, code {code}", body(code, vdd, extra, power_down), control)
    spice.run(text, folder, name)
    return spice.read_wrdata(f"{folder}/{name}.dat", names)


def short_frequency(folder, name, code, vdd):
    """Frequency at a code, from a short run."""
    run = transient(folder, name, code, SHORT_STOP, vdd)
    return measure.frequency(*measure.window(run["time"], run["out"], SHORT_FROM))


def predicted_code(folder, vdd):
    """Untrimmed frequency at the nominal code, and the code that the bank's law predicts from it."""
    untrimmed = short_frequency(folder, "untrimmed", trim.NOMINAL_CODE, vdd)
    return untrimmed, trim.predict(trim.NOMINAL_CODE, untrimmed)


# One R3 and one C2 of the core, each at the common mode, with R3's body on VSS as drawn
PASSIVES = """\
VRA ra 0 {vcm}
VRB rb 0 {vcm - 0.05}
XR3 ra rb 0 sky130_fd_pr__res_high_po w=0.35 l=63.07
VC2 cn 0 dc {vcm} ac 1
XC2 cn 0 sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85
"""
PASSIVES_CONTROL = ["op",
                    "let r3_kohm = 0.05 / abs(i(vrb)) / 1e3",
                    "print r3_kohm",
                    "ac lin 1 100k 100k",
                    "let c2_pf = abs(i(vc2)) / (2 * pi * 100e3) * 1e12",
                    "print c2_pf"]


def passives(folder):
    """R3 (kOhm) and C2 (pF) of the core at this corner, each as its printed line reads."""
    text = "\n".join(["* iccii_osc passives at this corner", *spice.header_lines(), PASSIVES,
                      ".control", "set num_threads=1", *PASSIVES_CONTROL, ".endc", ".end"]) + "\n"
    log = spice.run(text, folder, "passives")
    printed = {}
    for line in log.splitlines():
        name, _, value = line.partition("=")
        if name.strip() in ("r3_kohm", "c2_pf") and value.strip():
            printed[name.strip()] = float(value)
    if set(printed) != {"r3_kohm", "c2_pf"} or not all(v > 0 for v in printed.values()):
        raise spice.SimulationError(f"passives: r3_kohm and c2_pf not both printed as positive numbers ({printed})")
    return printed
