# Model

iccii_osc/model.py is a behavioural model of the macro in numpy and scipy. It solves the core's characteristic equation with each conveyor's own alpha, beta and lag, adds what the transistors and the wiring put on the core's nodes, and runs the amplitude loop from the kick to READY. Its parameters are one plain dict, which `nominal_parameters(code, iccii_char, reg_char)` fills from the component values of the cells and from the figures that benches/iccii_char.sp and benches/reg_char.sp print.

## Core

We write the core as its node equations: KCL at nodes a, b, d, x1, OUT, VCM and the regulator's hold node, one row for each follower, (1 + s tau)(Vx - VCM) = -beta (Vy - VCM), and one for each Z mirror, (1 + s tau) Iz = alpha Ix. The rows are linear in s, so the roots are the generalized eigenvalues of G + sC. With an ideal VCM source, no gate divider and no lag, the determinant is the equation of the architecture:

s^2 C2 C5 + s C5 (G2 - alpha2 beta2 G3) + alpha1 beta1 beta2 alpha3 beta3 G1 G4 = 0

alpha2 is absent from the constant term, so a swap of conveyor 2's alpha and beta moves f, while conveyors 1 and 3 enter only as products. The oscillating root s = sigma + j omega gives f, the net excess 2 sigma C2 / G2 and the envelope's growth exp(2 pi sigma / omega) per cycle.

| Term | How it enters | Value at tt | From |
|---|---|---|---|
| alpha, beta of each conveyor | gains of the Z and follower rows | 0.99965, 0.99484 | iccii_char |
| Follower and Z lag | one pole, tau = tan(phi) / (2 pi 100 kHz) | 2.29 and 0.78 degrees | iccii_char |
| Z output conductance | Z1 on node b, Z2 and Z3 on node a, to ground | 0.0039 uS | iccii_char |
| Triode MOS | conductance from node a to VCM | set by the loop | see below |
| Load on OUT | 1 MOhm and 2 pF to VSS, beside R4 | the specification's load | |
| Companions on node d | beside R3, a tenth of the T4 and T3 branches | 0.46 uS at code 11 | trim_bank |
| Wire loads | on a, b, d, x1 and OUT | 20 to 40 fF | the top's estimates |
| VCM source | 1 kOhm from the VCM node | 1 kOhm | the benches' source |
| Gate divider | XCC from node a and XCQ from OUT to the hold node, XRZ to the zero node | 0.4 pF, 0.31 pF, 2 MOhm | amp_reg |

The model's excess budget at tt and code 11 (the code of the tt wake run), with the MOS off, from `model.core`:

| Added term | Excess, % of G2 | Change | f (kHz) |
|---|---|---|---|
| Ideal conveyors, G3 = 1.25 G2 | 25.0 | | 99.58 |
| Companion on node d | 28.7 | +3.7 | 99.33 |
| Load on OUT | 17.7 | -11.0 | 104.24 |
| Wire loads | 17.4 | -0.3 | 104.09 |
| alpha and beta | 16.9 | -0.5 | 103.26 |
| Follower and Z lags | 30.5 | +13.6 | 99.21 |
| Z output conductance | 30.4 | -0.1 | 99.21 |
| VCM source, 1 kOhm | 27.9 | -2.5 | 99.59 |
| Gate divider | 26.2 | -1.7 | 99.62 |

The lags are the largest term after the load, about G2 phi for each lagging gain in the loop (five of them), and they lower f by about 4%. At the nominal code 9 the model gives 95.28 kHz, against 95.34 kHz untrimmed at tt in the sign-off run of commit a293c42 (extracted core, schematic regulator).

## Amplitude loop

The loop is modelled on the envelope, so each state changes slowly against a period:

- Envelope. dA/dt = sigma(G) A, where sigma(G) is the core's growth with the MOS presenting G, from the characteristic equation on a grid of G.
- MOS. G = G0(Vg) (1 + k Va^2), with G0 the small-signal conductance against the hold node's voltage (a table) and Va node a's amplitude. k is 10.6 /V^2 with the gate at half of node a and 16.3 /V^2 with the gate held during the preset, so the MOS presents 21% and 32% more than G0 at 0.14 V on node a.
- Detectors. Peak minus valley H, each side drooping at its 2.5 nA into 0.63 pF and charging as exp((A - H) / (2 n Ut)) - 1, at most as fast as its attack time of half a period, because a follower charges only at its own extreme. Near the target this is one pole at n Ut over the droop, 9.1 us.
- Error stage. A current gm x gain x (H - target) into the hold node, clipped at 124 nA, with gm taken from AMP's slope in reg_char (0.205 uS).
- Hold node. The error current into the hold capacitance (the couplings and the gate, 0.75 pF), with XRZ to the 20 pF zero node. The node sits at the preset share of G2 until the arming delay has passed.
- READY. AMP is three copies of the error current into XRA, with a 19 us time constant and a clamp at 0.74 V. READY rises once AMP has stayed inside the window (+30.8 mV, -41.6 mV around AMPREF) for the filter time, 40.5 us, and the window widens by 15 mV once READY is high.

The run starts at the kick, at `kick_delay` after release, with the envelope at the kick's amplitude (2 beta3 times node b's 84 mV offset plus VCM C5b/C5), the detectors reading nothing and AMP where the preset left it. It is integrated in fixed RK4 steps of 0.1 us, and refused beyond `max_steps`. The wake-up count is then taken exactly as the wake bench takes it: the later of the time after which every half-cycle amplitude stays within 10% of the final one and READY's rise, from release, times the final frequency.

The phase margin comes from the small-signal loop gain at the settled point: the envelope's integrator (made leaky by the MOS's swing law), the detector's pole, the error stage, the hold node with its zero at 4 kHz and the MOS's slope dG/dVg.

## Results at tt

These figures come from the model, `model.wake(model.nominal_parameters(11))` and `model.loop_margin` of the same set, with the block figures of `signoff sim signoff/iccii_osc.toml iccii_char --corner tt --samples 0` and the same for reg_char on commit a739835.

| Figure | Model | Transistors |
|---|---|---|
| Wake-up | 8.53 cycles | 9.80 cycles (sign-off run of a293c42) |
| Settled amplitude | 306.2 mVpp | |
| Frequency at code 11 | 100.24 kHz | |
| Overshoot after the kick | 10.3% | |
| Envelope at the kick | -0.7% a cycle | |
| Settled MOS, presented | 27.7% of G2 | |
| Amplitude loop | 59.5 degrees at 9.5 kHz | |

The model's count is 13% below the transistors'. The specification's row compares the model with its own transistor wake run in a model bench, which is not built yet, so this comparison is not that row. READY's filter and AMP's decay set most of the count. Against the values that no bench prints, the count moves from 8.0 to 9.1 cycles for AMP at 0 to 0.33 V at the kick, to 8.2 cycles with a 16 us AMP, and to 9.7 cycles with a preset share of 24%. Without the MOS's swing law it grows to 13.6 cycles with 35% of overshoot.

## Where the values come from

Component values are those of cells/iccii_osc.spice, trim_bank, amp_reg and ready_cmp, typed into one table of the model. Conveyor figures and the detector gain, amplitude target, preset share, arming delay and AMP's slope come from the block benches. The rest no bench prints, and came from scratch runs at tt that are not kept:

- the MOS table, a DC sweep of XMR alone with 5 mV across it, and the swing coefficients, from its fundamental current at 0.10 to 0.16 V with the well at AMID;
- AMP's time constant, clamp and value at the kick, READY's upper threshold and the filter time, from reg_char transients with more nodes saved;
- READY's lower threshold of -41.6 mV, from the design notes (Mismatch, where the regulator's mismatch comes from);
- the kick delay of 5.68 us after release, from the tt wake run of commit 57a2b0e, whose kick and bias cells are those of this revision.

A model bench can take these from its own block runs as they gain figures.

## Not modelled

- Distortion, and every harmonic the MOS or the Z mirrors make.
- The bias reference's start-up, which enters only through the kick delay, and the preset loop's own settling, since the hold node is taken to sit at its preset until it is armed.
- AMPREF's movement with the zero node, and any offset between the hold branch and AMP's copies.
- The trim bank's own capacitance on x1 and the companions' on node d, beyond the wire estimates (0.4 pF on x1 would take about 2% more of G2).
- The conveyors' input capacitance and their large-signal alpha.
- Corners beyond one scale for the resistors and one for the capacitors, and mismatch beyond passing each conveyor its own figures.
- The phase-noise estimate from .noise, which is still to come.

## Planted fault

The circuit fault tests/faults/preset_resistor_decimal.patch moves a figure that the model takes. It types the preset's reference resistor XRX with l=8.23 in place of l=82.3, so XRX drops 2.2 mV instead of 20 mV at 240 nA, and the preset comparator pulls the hold node to about 0.09 V instead of 0.38 V. The sign-off configuration plants it in a copy and expects function_tt to fail.

The fault's figures come from `signoff sim signoff/iccii_osc.toml reg_char --corner tt --samples 0` (schematic regulator) on commit 1822e9a, clean and with the patch applied to a copy of the tree:

| reg_char figure | Clean | With the fault |
|---|---|---|
| preset_pct | 24.07 | 147.88 |
| amp_target_mvpp | 308.4 | 317.4 |
| amp_mv_275 | 61.7 | 73.1 |
| amp_mv_325 | -31.2 | -9.7 |
| detector_gain | 0.7033 | 0.7034 |
| arm_us | 9.79 | 9.79 |

The model's preset share therefore moves from 0.241 to 1.479, and its error transconductance from 0.216 to 0.192 uS. The hold node's voltages come from a scratch rerun of the reg_char deck that saved it, which is not kept.

The model bench (`signoff sim signoff/iccii_osc.toml model --corner tt --samples 0`, same commit) gives 8.75 cycles against the transistors' 9.93 on the clean tree (wake_error_pct -11.9%). On the patched copy it stops at its untrimmed transistor run, which finds no whole period, so model_wake gets no value. With the fault's reg_char figures put into the clean run's model_params.json in place of the clean ones, `model.wake` shows the envelope losing 98.7% a cycle at the kick, against 11.0%. It falls from 286 mVpp at the kick to 4.2 mVpp 20 us after release, regrows only after the loop has turned the MOS off, and then overshoots to 1.43 Vpp and cycles, so it has not settled by 720 us and READY never rises. Its envelope turns round 116 us after release, after which the transistors' untrimmed run below has too little time left to show whether they regrow the same way.

On the transistors, the wake bench (`signoff sim signoff/iccii_osc.toml wake --corner tt --samples 0`, extracted conveyors and bias reference) prints function_ok = 0 on the patched copy. Its untrimmed run shows OUT falling from 108 mVpp (10 to 20 us after the start of the run) to 5.0 mVpp (20 to 30 us) and 0.14 mVpp (40 to 50 us), with no crossing of its mean after 50 us and READY low throughout. The bench stops there, so the 720 us wake run was not made with the fault.
