# Model

iccii_osc/model.py is a behavioural model of the macro in numpy and scipy. It solves the core's characteristic equation with each conveyor's own alpha, beta and lag, adds what the transistors and the wiring put on the core's nodes, and runs the amplitude loop from the kick to READY. Its parameters are one plain dict, which `nominal_parameters(code, iccii_char, reg_char)` fills from the component values of the cells and from the figures that benches/iccii_char.sp and benches/reg_char.sp print.

## Core

We write the core as its node equations: KCL at nodes a, b, d, x1, OUT, VCM and the regulator's hold node, one row for each follower, (1 + s tau)(Vx - VCM) = -beta (Vy - VCM), and one for each Z mirror, (1 + s tau) Iz = alpha Ix. The rows are linear in s, so the roots are the generalized eigenvalues of G + sC. With an ideal VCM source, no gate divider and no lag, the determinant is the equation of the architecture:

s^2 C2 C5 + s C5 (G2 - alpha2 beta2 G3) + alpha1 beta1 beta2 alpha3 beta3 G1 G4 = 0

alpha2 is absent from the constant term, so a swap of conveyor 2's alpha and beta moves f, while conveyors 1 and 3 enter only as products. The oscillating root s = sigma + j omega gives f, the net excess 2 sigma C2 / G2 and the envelope's growth exp(2 pi sigma / omega) per cycle.

| Term | How it enters | Value at tt | From |
|---|---|---|---|
| alpha, beta of each conveyor | gains of the Z and follower rows | 0.99893, 0.99469 (X2) | model bench |
| Follower and Z lag | one pole, tau = tan(phi) / (2 pi 100 kHz) | 2.30 and 0.82 degrees (X2) | model bench |
| Z output conductance | Z1 on node b, Z2 and Z3 on node a, to ground | 0.0039 uS | model bench |
| Triode MOS | conductance from node a to VCM | set by the loop | see below |
| Load on OUT | 1 MOhm and 2 pF to VSS, beside R4 | the specification's load | |
| Companions on node d | beside R3, a tenth of the T4 and T3 branches | 0.46 uS at code 11 | trim_bank |
| Wire loads | on a, b, d, x1 and OUT | 20 to 40 fF | the top's estimates |
| VCM source | 1 kOhm from the VCM node | 1 kOhm | the benches' source |
| Gate divider | XCC from node a and XCQ from OUT to the hold node, XRZ to the zero node | 0.4 pF, 0.31 pF, 2 MOhm | amp_reg |

The model's excess budget at tt and code 11 (the code of the tt wake run), with the MOS off, from `model.core` on the model's defaults:

| Added term | Excess, % of G2 | Change | f (kHz) |
|---|---|---|---|
| Ideal conveyors, G3 = 1.25 G2 | 25.0 | | 99.58 |
| Companion on node d | 28.7 | +3.7 | 99.33 |
| Load on OUT | 17.7 | -11.0 | 104.24 |
| Wire loads | 17.4 | -0.3 | 104.09 |
| alpha and beta | 16.8 | -0.6 | 103.17 |
| Follower and Z lags | 30.5 | +13.7 | 99.05 |
| Z output conductance | 30.4 | -0.1 | 99.06 |
| VCM source, 1 kOhm | 27.9 | -2.5 | 99.43 |
| Gate divider | 26.2 | -1.7 | 99.46 |

The lags are the largest term after the load, about G2 phi for each lagging gain in the loop (five of them), and they lower f by about 4%. At the nominal code 9 the model's defaults give 95.13 kHz, against 95.40 kHz untrimmed at tt in the sign-off run of commit 30836de (extracted core, schematic regulator).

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

The model bench (benches/model.py) ran at tt in the sign-off run of commit 8eee441 (`.ci/run` in a fresh clone). It fits the model at its corner and runs the transistors beside it. It finds the code from a short untrimmed run, as the wake bench does, measures one R3 and one C2 of the core at the corner and scales the model's resistors and capacitors by them, then runs each conveyor's small-signal and Z sections of benches/iccii_char.sp with the load that the core puts on its X node at that code, benches/reg_char.sp whole, a reg_char transient with READY's window nodes saved and a 10 nA step drawn from AMP, and a DC sweep of a copy of the triode MOS's device line. It solves the model from those figures and runs the transistors' own wake-up at the same code. The transistor figures are from the extracted conveyors and bias reference with the other blocks as schematics. The bench prints the wake-up counts, frequencies, amplitudes, the loop's margin and the block figures; READY's rise, the overshoot, the envelope at the kick and the settled MOS share are from `model.wake` on the model_params.json that the same run wrote, and the transistors' READY from its wake.dat.

| Figure | Model | Transistors |
|---|---|---|
| Wake-up at code 11 | 8.75 cycles | 9.93 cycles |
| Error of the model's count (model_wake) | -12.0% | |
| Settled amplitude | 308.4 mVpp | 308.6 mVpp |
| Settled frequency | 100.72 kHz | 99.56 kHz |
| READY's rise after release | 86.8 us | 99.8 us |
| Overshoot after the kick | 1.2% | 3.3% (wake bench) |
| Envelope at the kick | -11.0% a cycle | |
| Settled MOS, presented | 26.9% of G2 | |
| Amplitude loop (amplitude_loop_margin) | 58.6 degrees at 9.6 kHz | |

| Block figure | X1 | X2 | X3 |
|---|---|---|---|
| alpha | 1.00324 | 0.99893 | 1.00482 |
| beta | 0.99548 | 0.99469 | 0.99653 |
| Follower lag at 100 kHz | 2.249 deg | 2.296 deg | 2.211 deg |
| Z lag at 100 kHz | 0.592 deg | 0.818 deg | 0.688 deg |

| Loop figure | Value |
|---|---|
| Preset, share of G2 | 24.07% |
| Arming after BIAS_OK | 9.79 us |
| Detector gain, target | 0.703, 308.4 mVpp |
| Kick after release | 7.52 us |
| AMP at the kick, clamp | 0.197 V, 0.669 V |
| AMP's time constant | 9.82 us |
| READY's window | +43.8 mV and -43.7 mV, 14.7 mV of hysteresis |
| READY's filter | 40.5 us |

The model's count is 12% short, and nearly all of it is READY. On commit ceb194b, whose run gave the same counts to within 0.01 cycles, the transistors' envelope fell further after the kick (224 against 265 mVpp 19 us after release) and reaches the target about 14 us later, so AMP enters the window and READY rises later. The model takes the preset's conductance from a 5 mV reading and widens it by a fixed swing law at the kick, and it holds the hold node still until it is armed, so the real preset loop's settling and its swing at the kick are what the model does not see. The frequency is 1.2% high, about what the trim bank's own capacitance on x1 would take (see Not modelled).

## Long records

`make records` (tools/records.py) runs, outside CI, the model bench and the trim points bench of tools/records.toml (the transistors' frequency at codes 0, 16 and 31 after 150 us, and the core's R3 and C2) at tt, slow_cold and fast_hot. From each corner's fitted set it computes the model's frequency and wake-up at all 32 codes and the amplitude loop's answer to a step of G2 of 2% and 5% either way, and draws doc/records_frequency.png. The figures below come from the model bench on commit 8eee441 and the trim points bench on commit 2376ce3 (the same benches; `signoff sim signoff/iccii_osc.toml model --corner tt,slow_cold,fast_hot --samples 0 -j 3` and `signoff sim tools/records.toml trim_points --corner tt,slow_cold,fast_hot --samples 0 -j 3`), and from tools/records.py of commit 2376ce3 run again on those runs with `--reuse`. Transistor figures are from the extracted conveyors and bias reference with the other blocks as schematics.

**Failures.** signoff exits 1 for the model bench's run, because it holds the three corners to the model_wake limit, which the specification sets at typical only, and slow_cold misses it (-41.9%, below). tools/records.py lists that exit as a failure and exits 1.

**Frequency against code.** At the twelve transistor points the model is -0.41 to +2.49% off, low at code 0 and high by up to 2.5% at code 31. The model leaves out the bank's own capacitance on x1 (see Not modelled); whether that makes the error grow with the code was not checked. By the model, codes 10 to 11 at tt, 21 to 22 at slow_cold and 3 at fast_hot are within 2% of 100 kHz; the trim bench's best codes in the sign-off run are 11, 23 and 3.

| Corner | R scale, C scale against tt | Code | Transistors | Model | Error |
|---|---|---|---|---|---|
| tt | 1.0000, 1.0000 | 0, 11, 16, 31 | 74.01, 99.56, 109.09, 133.50 kHz | 73.90, 100.72, 110.67, 136.18 kHz | -0.15, +1.16, +1.45, +2.01% |
| slow_cold | 1.0703, 1.1171 | 0, 16, 22, 31 | 61.49, 90.48, 99.23, 110.12 kHz | 61.24, 91.72, 100.78, 112.87 kHz | -0.41, +1.37, +1.56, +2.49% |
| fast_hot | 0.9115, 0.8883 | 0, 3, 16, 31 | 91.07, 100.78, 134.47, 164.74 kHz | 90.90, 101.01, 136.08, 167.43 kHz | -0.19, +0.23, +1.20, +1.63% |

![Frequency against code, model and transistors](records_frequency.png)

**Wake-up at each corner's code.** The model bench's own comparison, with the amplitude loop's phase margin at the settled point:

| Corner | Code | Model | Transistors | Error | Loop margin |
|---|---|---|---|---|---|
| tt | 11 | 8.75 cycles | 9.93 cycles | -12.0% | 58.6 deg at 9.6 kHz |
| slow_cold | 22 | 10.64 cycles | 18.32 cycles | -41.9% | 46.4 deg at 11.6 kHz |
| fast_hot | 3 | 9.97 cycles | 10.84 cycles | -8.0% | 67.9 deg at 8.5 kHz |

At fast_hot the regulator arms 4.95 us before the kick, and the bench runs the model's loop from the kick. At slow_cold the model misses: its envelope overshoots 9.2% after the kick against the transistors' 25.6% in the sign-off run, and it settles 7.7 cycles sooner. The transistors' slow_cold ringing comes from the peak followers' slow discharge (design notes, Ringing at slow_cold), which the model carries only as a droop and an attack time; which of the two it gets wrong there was not found. The specification's agreement row is held at typical, where it is met.

**Wake-up over the codes.** The model's envelope at the kick, growing or shrinking a cycle, and its overshoot at a few codes (the preset's share of G2 is fixed, while the load's damping changes with G1):

| Corner | Code 0 | Code 8 | Code 16 | Code 24 | Code 31 |
|---|---|---|---|---|---|
| tt | -41.2%, 0.0%, 9.1 cycles | -14.4%, 0.1%, 8.4 | +2.2%, 12.7%, 8.3 | +14.5%, 26.8%, 15.0 | +15.2%, 30.0%, 16.5 |
| slow_cold | -49.1%, 0.1%, 9.9 | -21.8%, 0.0%, 9.9 | -4.4%, 7.5%, 9.9 | +8.7%, 17.2%, 13.8 | +10.3%, 19.2%, 15.3 |
| fast_hot | -36.3%, 2.8%, 9.7 | -10.5%, 18.4%, 5.9 | +5.2%, 36.5%, 12.0 | +16.7%, 55.2%, 15.7 | +16.7%, 58.5%, 17.2 |

Each cell is the envelope's change a cycle at the kick, the overshoot and the wake-up count. The model puts the overshoot above the 20% we aim at from about code 24 at tt and from about code 16 at fast_hot, and every count stays under the specification's 25 cycles. Transistor wake runs at the ends of the bank on commit 4f67ff7 (design notes, Wake-up away from the best code) gave 9.99 cycles and 1.3% overshoot at fast_hot and code 0, which the model puts at 9.7 cycles and 2.8%, and 55.1 cycles and 52.0% at slow_cold and code 31, which it puts at 15.3 cycles and 19.2%. The model follows the transistors at the low end of the bank and is far too optimistic at slow_cold's top end, as at slow_cold's own code.

**Step of G2.** The loop's answer, once settled, to G2 stepped by 2% and 5% each way (records.step_response, the loop armed and READY high):

| Corner | +2% | -2% | +5% | -5% |
|---|---|---|---|---|
| tt | -6.54%, 69.8 us | +6.41%, 85.6 us | -16.23%, 113.0 us, READY falls | +15.58%, 126.2 us, READY falls |
| slow_cold | -5.63%, 61.2 us | +5.45%, 54.5 us | -14.39%, 125.9 us, READY falls | +13.30%, 115.3 us, READY falls |
| fast_hot | -7.52%, 77.8 us | +7.26%, 89.4 us | -18.83%, 93.9 us, READY falls | +17.53%, 125.5 us, READY falls |

Each cell is the envelope's largest excursion and its settling time to 1% of the final envelope. No step overshoots its final value. A 2% step keeps READY high; a 5% step takes the envelope out of READY's window and READY falls 25 to 31 us after it.

## Phase noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the phase noise of the macro is an estimate. We take the noise current into node a from `.noise` at an operating point of the transistors that does not oscillate, and the model turns it into phase noise through its node equations. Neither step sees the waveform, so the result is a linear, time-invariant estimate.

The noise bench, benches/noise.py, runs the whole macro at code 11 with PD low:

- The hold node is forced through a 1 GH inductor, a short at DC and an open near 100 kHz, so the triode MOS sits at a chosen conductance while the regulator and the gate divider still load the node.
- A test current into node a gives node a's admittance from 70 to 130 kHz at hold voltages from 0.1 to 0.7 V and with the gate at VDD. Where the imaginary part crosses zero, the real part is the net conductance at node a, negative while the core has excess.
- The hold voltage at which that conductance is zero puts the MOS at its settled conductance, with the net excess at zero. `.noise` at that voltage and frequency, with the test current as its input, gives the noise current density into node a and each device's share of it, which the bench sums by group.

Every device's transfer to node a and node a's own impedance have the characteristic polynomial as their denominator, so the density does not depend on how close the net excess is to zero, except through the MOS's own noise. The bench also passes 1 uA through one res_high_po of R3's size and compares its noise with 4kT/R, because a kit resistor that made no thermal noise would leave the resistors out of the split.

`model.phase_noise(params, noise_current_density, offsets=(1e3, 1e4))` sets the MOS where the oscillating root of the characteristic equation lies on the jw axis, s0 = j w0, as the amplitude loop holds it. Near that root node a's impedance is Za(s) = r / (s - s0), with the residue r from the root's right and left eigenvectors, and Ceff = 1 / (2 |r|) is the tank capacitance that node a presents (exactly C2 with ideal conveyors). The amplitude loop removes the half of the noise that is amplitude, so with V0 node a's peak amplitude (half the detector's target on OUT, times node a's amplitude per OUT's in the mode) the estimate is

L(df) = i^2 / (4 Ceff^2 V0^2 (2 pi df)^2)

This is Leeson's form inside the tank's bandwidth, with the measured density in place of the tank's loss noise. It falls by exactly 20 dB a decade.

These figures come from `signoff sim signoff/iccii_osc.toml noise --corner tt` on commit 55e7acc, with the conveyors and the bias reference extracted and the other blocks as schematics. The model's figures are those of `model.nominal_parameters(11)` with the defaults of commit ceb194b.

| Figure | Transistors | Model |
|---|---|---|
| Hold voltage at zero net excess | 0.381 V | |
| Frequency there | 99.84 kHz | 100.09 kHz |
| MOS conductance for zero net excess | 3.16 uS (25.1% of G2) | 3.50 uS (27.8% of G2) |
| Tank capacitance at node a | 21.44 pF | 21.41 pF |
| Node a's peak amplitude | | 143 mV |
| res_high_po noise over 4kT/R | 1.000 | |

| Noise into node a | pA/sqrt(Hz) |
|---|---|
| Total | 9.66 |
| Conveyors, together | 8.02 |
| X1 | 4.15 |
| X2 | 5.61 |
| X3 | 3.95 |
| Bias reference | 5.29 |
| Resistors (R2, R3, R4, the bank and R4's switch) | 0.94 |
| Triode MOS | 0.18 |
| Rest (regulator, kick, comparator, bench sources) | 0.26 |

| Offset | Phase noise, estimate |
|---|---|
| 1 kHz | -72.0 dBc/Hz |
| 10 kHz | -92.0 dBc/Hz |

The conveyors and the bias reference set the noise, and the resistors alone would give an estimate 20 dB lower. The same bench on the schematic (`--schematic`, same commit) gives 9.42 pA/sqrt(Hz) and -72.1 dBc/Hz at 1 kHz. Its device list names the largest single terms: the bias reference's XMN1, XMP1 and XRS (2.9, 2.4 and 2.1 pA/sqrt(Hz)), whose noise reaches all three conveyors' currents, and the split tails of X2's follower pairs (about 2.0 pA/sqrt(Hz) each), which the pairs see as a differential signal.

The estimate leaves out what only a periodic analysis would show:

- noise folded from the harmonics, and the time-varying sensitivity of the phase to an injection during the cycle;
- flicker noise converted to close-in phase noise, so below the devices' 1/f corner the real figure can be higher;
- AM-to-PM conversion in the triode MOS, whose gate carries the regulator's noise but which passes none of it at zero volts across it, which does not hold while node a swings.

The bench was run at tt only. It prints no estimate at other corners, since the model's block figures are those of tt.

## Where the values come from

Component values are those of cells/iccii_osc.spice, trim_bank, amp_reg and ready_cmp, typed into one table of the model. The model bench measures the rest at its corner, as listed above. The model bench also scales the core's resistors and capacitors by one R3 and one C2 that it measures at its corner (at tt 1.0005 and 1.0000). The model's defaults (`nominal_parameters` called without block figures) are the tt figures of that bench, with conveyor 2's figures for all three conveyors.

Two laws no bench measures. The swing coefficients, which widen the MOS's small-signal conductance to its fundamental conductance at node a's amplitude, come from transients of XMR alone at tt (0.14 V on node a, the well at AMID, the gate at half of node a or held), which are not kept. They are 10.6 and 16.3 /V^2 at a gate of 0.39 V, and the same kind of run gives 5 and 6 /V^2 at 0.25 V and 16 and 28 /V^2 at 0.45 V, so the law holds only near the settled gate. The detector's n*Ut and attack time are the values of the design notes.

## Not modelled

- Distortion, and every harmonic the MOS or the Z mirrors make.
- The bias reference's start-up, which enters only through the kick delay, and the preset loop's own settling, since the hold node is taken to sit at its preset until it is armed.
- AMPREF's movement with the zero node, and any offset between the hold branch and AMP's copies.
- The trim bank's own capacitance on x1 and the companions' on node d, beyond the wire estimates (0.4 pF on x1 would take about 2% more of G2).
- The conveyors' input capacitance and their large-signal alpha.
- Corners beyond one scale for the resistors and one for the capacitors, and mismatch beyond passing each conveyor its own figures.
- The phase noise beyond its linear, time-invariant estimate (see Phase noise).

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

The model bench (`signoff sim signoff/iccii_osc.toml model --corner tt --samples 0`, same commit) gave 8.75 cycles against the transistors' 9.93 on the clean tree (wake_error_pct -11.9%). On the patched copy it stops at its untrimmed transistor run, which finds no whole period, so model_wake gets no value. With the fault's reg_char figures put into the clean run's model_params.json in place of the clean ones, `model.wake` shows the envelope losing 98.7% a cycle at the kick, against 11.0%. It falls from 286 mVpp at the kick to 4.2 mVpp 20 us after release, regrows only after the loop has turned the MOS off, and then overshoots to 1.43 Vpp and cycles, so it has not settled by 720 us and READY never rises. Its envelope turns round 116 us after release, after which the transistors' untrimmed run below has too little time left to show whether they regrow the same way.

On the transistors, the wake bench (`signoff sim signoff/iccii_osc.toml wake --corner tt --samples 0`, extracted conveyors and bias reference) prints function_ok = 0 on the patched copy. Its untrimmed run shows OUT falling from 108 mVpp (10 to 20 us after the start of the run) to 5.0 mVpp (20 to 30 us) and 0.14 mVpp (40 to 50 us), with no crossing of its mean after 50 us and READY low throughout. The bench stops there, so the 720 us wake run was not made with the fault.

In the sign-off run of commit 8eee441 (`.ci/run` in a fresh clone), signoff's faults check applied the patch to a copy and reported it "caught by spec:function_tt: 0 (at least 1) at tt": the wake bench found no whole period in its untrimmed run. The same check caught the first circuit fault, tests/faults/reset_phase.patch, by the same row.
