"""One transient run of the whole macro from a long power-down, and the core's passives at the corner,
as the command benches need them."""

from iccii_osc import spice, trim

RELEASE = 1e-6
EDGE = 5e-9


def body(code, vdd):
    sources = [f"VVDD vdd 0 {{vdd}}",
               f"VPD pd_src 0 pwl(0 {{vdd}} {RELEASE - EDGE / 2:.4g} {{vdd}} {RELEASE + EDGE / 2:.4g} 0)"]
    sources += [f"VT{bit} t{bit}_src 0 {level * vdd:.4g}" for bit, level in enumerate(trim.bits(code))]
    return "\n".join(sources + [f".include {spice.ROOT / 'benches' / 'harness.spice'}"])


def transient(folder, name, code, stop, vdd):
    """Run from the operating point in power-down, release at RELEASE, and return the waveforms."""
    names = ["out", "ready", "ivdd", "kick"]
    control = ["save out ready vvdd#branch xdut.kick_ok",
               f"tran 20n {stop:.4g} 0 50n",
               "let ivdd = -vvdd#branch",
               f"wrdata {name}.dat v(out) v(ready) ivdd v(xdut.kick_ok)"]
    text = spice.deck(f"iccii_osc {name}, code {code}", body(code, vdd), control)
    spice.run(text, folder, name)
    return spice.read_wrdata(f"{folder}/{name}.dat", names)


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
