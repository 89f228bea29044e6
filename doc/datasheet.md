# iccii_osc datasheet

iccii_osc is a SKY130 hard macro that generates a 100 kHz, 300 mVpp sine about a 0.85 V common mode from a single 1.8 V supply. It is meant to excite resistive and capacitive sensor bridges in place of an RC-filtered GPIO square wave. The core is the three-conveyor, single-resistor-controlled oscillator of case A, built on three inverting second-generation current conveyors (ICCII-), two 20 pF MIM capacitors and res_high_po resistors. Its frequency is sqrt(G1 G4 / (C2 C5)) / 2 pi, and it oscillates while G2 = G3.

A 5-bit bank in place of G1 trims the frequency. An amplitude loop holds the output level with a triode MOS beside R2, and READY is asserted once the amplitude has settled. With PD high the macro draws a few nanoamperes, and after PD falls it wakes in a bounded number of cycles.

The macro contains no logic block. Its few gates (power-down buffers, the kick's run gates, the regulator's control) are transistors in the analog cells and are simulated with them. The specification's rows for logic (a self-checking bench, the reset test in Icarus, the OpenROAD flow with its slack at the slow and fast corners) and the planted logic fault therefore do not apply, and signoff reports its timing-arc, logic and Liberty checks as not applicable.

## Block diagram

```
          +----------------------------- Z2 ------------------------+
          v                                                          |
  node a (C2, R2, regulator MOS) --Y2--[ ICCII 2 ]--X2--> node d (R3) |
          ^                                                 |        |
          |                                                Y1        |
          |                                           [ ICCII 1 ]--X1--> node x1 (trim bank G1)
          |                                                 |
          |                                                Z1
          |                                                 v
          +--Z3--[ ICCII 3 ]--Y3-- node b (C5a, C5b to the kick plate)
                     |
                    X3--> OUT (R4 to VCM, external load)

  bias_ref: PD header to VDDA, five bias currents, PDB, BIAS_OK
  kick:     holds a and b at VCM, opens R4 in PD, steps the C5b plate at BIAS_OK
  amp_reg:  peak and valley detectors on OUT, hold node, triode MOS on a, AMP and AMPREF
  ready_cmp: window of AMP around AMPREF, filtered, drives READY
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground |
| VCM | input | 0.85 V common mode, from a source of at most 3 kOhm from DC to 100 kHz |
| PD | input | high powers the macro down, low starts it |
| T4 to T0 | input | trim code, T4 is the MSB |
| OUT | output | sine about VCM, 300 mVpp |
| READY | output | high once the amplitude has settled within 10% of its final value |

PD and T4 to T0 are CMOS inputs, driven to VSS or VDD. The testbenches drive them through 1 kOhm and load READY with 5 pF.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply, VDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| Common mode, VCM | | 0.85 | | V |
| VCM source impedance, DC to 100 kHz | | 1 | 3 | kOhm |
| Load on OUT | | 2 pF in parallel with 1 MOhm | | |

The amplitude is a fixed share of VCM, and the load on OUT adds to G4 (see Application notes).

## Electrical characteristics

The figures below come from the sign-off run of commit 8eee441 (`.ci/run` in a fresh clone), and are read from the spec/values.csv that signoff writes for each configuration. Typical is the tt corner. Min and max are taken over the three corners and, where a row has them, the ten fixed-seed mismatch samples at tt. That run's verdicts were SIGNOFF PASS for the drawn core and SIGNOFF PASS for the macro. The project's list of open items (signoff/pending) still holds cases outside the sign-off corners. signoff reads its rows keyed NAME:CHECK and reports a failure listed there as open, and the keys without a colon are the project's own. The tables below have not been renewed since that run. The revision that followed (a PTAT gate bias for the conveyor's split cascodes, the regulator's range bound, detector re-arm and restart, and a faster preset loop) is judged by the CI run that the README names, and its figures are in the README's results.

| Corner | Process | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| slow_cold | ss | 1.62 V | -40 C | high |
| fast_hot | ff | 1.98 V | 85 C | low |

Each row names its source:

- **Macro.** The conveyors and the bias reference are simulated from their extracted layout (capacitance only). amp_reg, ready_cmp, trim_bank and kick are schematics with junction areas and the top's estimated wire loads. signoff labels these rows "schematic", because part of the macro has no layout.
- **Core.** The drawn conveyor and bias reference alone, extracted, in their own configuration.
- **Model.** The behavioural model of the model notes, with block figures from the benches at tt.

VCM is 0.85 V through 1 kOhm and OUT carries 2 pF in parallel with 1 MOhm in every run. The wake runs use the code that the bank's law predicts from each corner's untrimmed frequency (tt 11, slow_cold 22, fast_hot 3).

| Parameter | Conditions | Min | Typ | Max | Unit | Specification | Source |
|---|---|---|---|---|---|---|---|
| Frequency error at the best code | each corner at its own best code | -0.45 | -0.45 | +0.78 | % | -2 to +2 | macro |
| Untrimmed frequency | code 9, corners only | 79.24 | 95.40 | 117.54 | kHz | reported, not bound | macro |
| Wake-up, PD release to within 10% of final with READY high | corners | 9.93 | 9.93 | 18.32 | cycles | at most 25 | macro |
| Wake-up in the mismatch run | tt, 10 samples | 8.58 | | 16.76 | cycles | | macro, bench printout |
| Output amplitude | corners and 10 samples | 276.8 | 308.6 | 329.1 | mVpp | 255 to 345 | macro |
| THD, harmonics 2 to 10 over 32 settled cycles | corners and 10 samples | -50.0 | -45.9 | -39.9 | dBc | at most -36 (stretch -46) | macro |
| Active supply current | tt | | 56.3 | | uA | at most 70 at typical | macro |
| Active supply current at the other corners | slow_cold, fast_hot | 39.8 | | 76.8 | uA | | macro, bench printout |
| Power-down current, VDD and VCM together | fast_hot | | | 4.70 | nA | at most 100 (stretch 20) | macro |
| Phase margin of every conveyor's follower loop with its real load | corners | 56.3 | 63.9 | 67.7 | deg | at least 45 | macro |
| Bias reference start-up after PD release or a supply ramp | corners | | 0.16 | 0.27 | us | at most 10 | macro |
| READY rises once and stays high after a 10 us and a 1 ms supply ramp | corners | 1 | 1 | 1 | rises | exactly 1 (project's own row) | macro |
| Phase margin of the drawn conveyor's follower loop | corners | 56.3 | 63.9 | 67.7 | deg | at least 45 | core |
| Drawn bias reference start-up after PD release | corners | 0.26 | 0.36 | 0.46 | us | at most 10 | core |
| Amplitude loop phase margin | settled, corners | 46.4 | 58.6 | 67.9 | deg | at least 45 at tt | model |
| Wake-up | each corner's code | 8.75 | 8.75 | 10.64 | cycles | | model |
| Model's wake-up against the transistors | each corner's code | -41.9 | -12.0 | -8.0 | % | -15 to +15 at tt | model and macro |

Notes on the table:

- "Bench printout" rows are printed by the wake bench in the same run but held by no row, so they are not in values.csv. The specification bounds the active current at typical only, and at fast_hot the macro draws 76.8 uA.
- The ten mismatch samples all raised READY and met the amplitude and THD rows. Their untrimmed frequencies were 94.17 to 95.92 kHz, and their predicted codes 11 or 12.
- THD misses the -46 dBc stretch goal at fast_hot (-39.9 dBc) and, by 0.1 dB, at tt (-45.9 dBc). slow_cold meets it. In the mismatch run THD spans -49.6 to -45.5 dBc, and samples 1, 5 and 8 are above -46 dBc.
- The start-up row's zero values are the 10 us supply ramp, at whose end the reference is already up. The typical figure is the PD release at tt.
- The model's typical figures are the model bench's at tt in the same run (model_wake -11.96%, amplitude_loop_margin 58.65 degrees); its slow_cold and fast_hot figures come from `make records` on commit 8eee441, whose model bench is the same (model notes, Long records). The specification bounds the model's agreement at typical only; at slow_cold the model is 41.9% short of the transistors' 18.32 cycles, and its overshoot there is 9.2% against their 25.6%.

![Amplitude and THD over corners and mismatch](sheet_amplitude_thd.png)

![Spectrum of OUT at tt](sheet_spectrum_tt.png)

The spectrum is taken over the last 32 cycles of the tt wake run, resampled at 256 points a cycle between two rising crossings, so every harmonic falls on a bin. Its THD (harmonics 2 to 10) matches the wake bench's -45.9 dBc, and H2 dominates at -46.7 dBc, with H3 at -53.9 dBc.

## Trim

The bank sets G1 to a base of 0.59 of its nominal value plus 0.0461 for each step of the code, so G1 spans 0.59 to 2.02 of nominal. The nominal code is 9 (G1 at 1.005). Frequency goes as the square root of G1, so the bank spans 0.766 to 1.417 times the frequency at code 9, and its step falls from 3.8% at code 0 to 1.2% at code 30. Away from the ends of the bank, the best code leaves at most half a step of error, which is under 2% even at code 0. The table follows from the bank's law in iccii_osc/trim.py, with ideal conveyors.

The trim code must be found at the supply and temperature at which the part runs, and with the real load on OUT in place, because the load adds to G4 (see Application notes). On a slow part with high passives, a code found at 27 C and 1.8 V and then held at -40 C and 1.62 V fails the wake-up limit. The untrimmed spread over the corners (79.2 to 117.5 kHz at code 9) is reported, not bound.

| Code | T4..T0 | G1 / nominal | f / f(code 9) | Step to next code (%) |
|---|---|---|---|---|
| 0 | 00000 | 0.5900 | 0.766 | 3.83 |
| 1 | 00001 | 0.6361 | 0.796 | 3.56 |
| 2 | 00010 | 0.6822 | 0.824 | 3.32 |
| 3 | 00011 | 0.7283 | 0.851 | 3.12 |
| 4 | 00100 | 0.7744 | 0.878 | 2.93 |
| 5 | 00101 | 0.8205 | 0.904 | 2.77 |
| 6 | 00110 | 0.8666 | 0.929 | 2.63 |
| 7 | 00111 | 0.9127 | 0.953 | 2.49 |
| 8 | 01000 | 0.9588 | 0.977 | 2.38 |
| 9 | 01001 | 1.0049 | 1.000 | 2.27 |
| 10 | 01010 | 1.0510 | 1.023 | 2.17 |
| 11 | 01011 | 1.0971 | 1.045 | 2.08 |
| 12 | 01100 | 1.1432 | 1.067 | 2.00 |
| 13 | 01101 | 1.1893 | 1.088 | 1.92 |
| 14 | 01110 | 1.2354 | 1.109 | 1.85 |
| 15 | 01111 | 1.2815 | 1.129 | 1.78 |
| 16 | 10000 | 1.3276 | 1.149 | 1.72 |
| 17 | 10001 | 1.3737 | 1.169 | 1.66 |
| 18 | 10010 | 1.4198 | 1.189 | 1.61 |
| 19 | 10011 | 1.4659 | 1.208 | 1.56 |
| 20 | 10100 | 1.5120 | 1.227 | 1.51 |
| 21 | 10101 | 1.5581 | 1.245 | 1.47 |
| 22 | 10110 | 1.6042 | 1.263 | 1.43 |
| 23 | 10111 | 1.6503 | 1.282 | 1.39 |
| 24 | 11000 | 1.6964 | 1.299 | 1.35 |
| 25 | 11001 | 1.7425 | 1.317 | 1.31 |
| 26 | 11010 | 1.7886 | 1.334 | 1.28 |
| 27 | 11011 | 1.8347 | 1.351 | 1.25 |
| 28 | 11100 | 1.8808 | 1.368 | 1.22 |
| 29 | 11101 | 1.9269 | 1.385 | 1.19 |
| 30 | 11110 | 1.9730 | 1.401 | 1.16 |
| 31 | 11111 | 2.0191 | 1.417 |  |

The trim bench of the same run searched each corner from the predicted code and read these errors from 100 kHz:

| Corner | Code below | Error | Code above | Error | Measured step | Step of the law |
|---|---|---|---|---|---|---|
| tt | 11 | -0.445% | 12 | +1.576% | 2.03% | 2.08% |
| slow_cold | 22 | -0.822% | 23 | +0.503% | 1.34% | 1.43% |
| fast_hot | 2 | -2.348% | 3 | +0.778% | 3.20% | 3.33% |

The best codes are 11, 23 and 3. The measured steps are 2 to 6% smaller than the law's, so a prediction from the law can land one code off (22 against 23 at slow_cold), and the trim bench searches from the predicted code until the error changes sign. The frequency against all 32 codes at the three corners comes from the model, fitted at each corner by its bench, beside transistor runs at codes 0, 16, 31 and the corner's own code (`make records`; model bench on commit 8eee441, trim points bench on commit 2376ce3; extracted conveyors and bias reference, the other blocks as schematics). The model is -0.41 to +2.49% off the twelve transistor points, highest at code 31. The model notes (Long records) give the points and the run.

![Frequency against code, model and transistors](records_frequency.png)

## Wake-up, power-down and READY

With PD high the bias reference's header is off, the conveyors carry no current, nodes a and b are held at VCM, R4 is opened at its VCM end and READY is low. The supply and VCM together draw 4.70 nA at fast_hot.

When PD falls, the sequence is:

1. The bias reference starts (0.16 us at tt) and raises BIAS_OK once its supply detector sees VDD above its trip.
2. The regulator's preset holds the triode MOS at a fixed share of G2. After a delay timed on a copy of the reference current, the kick releases nodes a and b and steps the C5b plate, which starts the core near its final amplitude (7.5 us after release at tt, 3.7 to 11.1 us over the corners).
3. The amplitude loop trims the excess gain with the triode MOS, and READY is asserted once AMP has stayed inside its window around AMPREF for about four periods.

The wake-up count is the later of the time after which every half cycle's amplitude stays within 10% of its final value and READY's rise, from PD release, times the final frequency. In every run of the table below READY rose exactly once and stayed high, and at tt the count is set by READY.

| Run | Code | Kick after release | READY after release | Wake-up | Overshoot after the kick | Supply current |
|---|---|---|---|---|---|---|
| tt | 11 | 7.52 us | 99.8 us | 9.93 cycles | 3.3% | 56.3 uA |
| slow_cold | 22 | 11.10 us | 184.6 us | 18.32 cycles | 25.6% | 39.8 uA |
| fast_hot | 3 | 3.71 us | 107.5 us | 10.84 cycles | 0.9% | 76.8 uA |
| tt, sample 1 | 12 | 7.52 us | 99.9 us | 10.07 cycles | 8.0% | 55.9 uA |
| tt, sample 2 | 11 | 7.41 us | 85.7 us | 8.58 cycles | 4.1% | 56.3 uA |
| tt, sample 3 | 11 | 7.66 us | 96.9 us | 9.68 cycles | 2.4% | 53.8 uA |
| tt, sample 4 | 11 | 7.82 us | 121.3 us | 12.12 cycles | 0.3% | 56.1 uA |
| tt, sample 5 | 12 | 7.40 us | 166.9 us | 16.76 cycles | 13.5% | 56.2 uA |
| tt, sample 6 | 11 | 7.73 us | 125.1 us | 12.44 cycles | 0.4% | 56.9 uA |
| tt, sample 7 | 11 | 7.32 us | 93.1 us | 9.25 cycles | 9.9% | 55.8 uA |
| tt, sample 8 | 11 | 8.08 us | 127.9 us | 12.74 cycles | 24.1% | 53.8 uA |
| tt, sample 9 | 11 | 7.60 us | 98.4 us | 9.83 cycles | 4.2% | 56.4 uA |
| tt, sample 10 | 11 | 7.54 us | 134.1 us | 13.39 cycles | 0.3% | 59.5 uA |

The times are read from the waveforms of the wake runs (kick_ok and READY at VDD/2), and the other figures are those the wake bench printed. The overshoot after the kick exceeds the 20% we aim at at slow_cold (25.6%) and in sample 8 (24.1%), and signoff/pending lists it.

![Wake-up at tt](sheet_wake_tt.png)

**Supply ramp.** With PD low during a supply ramp, BIAS_OK and the kick wait for the bias reference's supply detector, which trips at 1.37 to 1.44 V of VDD over process and -40 to 85 C. The start-up bench of the same run ramps VDD from 0 V with PD low, and READY rose once on each ramp and stayed high. The times are from the start of the ramp.

| Corner | 10 us ramp: READY rises at | 1 ms ramp: READY rises at | VDD then | OUT then |
|---|---|---|---|---|
| tt | 107.5 us | 878.1 us | 1.581 V | 277 mVpp |
| slow_cold | 167.9 us | 1103.4 us | 1.620 V | 318 mVpp |
| fast_hot | 78.3 us | 880.6 us | 1.744 V | 306 mVpp |

At tt, READY rises on the 1 ms ramp at 1.58 V, below the supply range, with OUT 10% under its final 308 mVpp. The part settles as the supply finishes its ramp.

**Entering power-down.** The power-down entry bench (`make pd-entry`) raises PD 250 us after release in a settled run at tt. READY falls 11.8 ns after PD rises, and the current drawn from VDD and VCM together stays below the specification's 100 nA from 6.0 us after PD's rise, settling at 1.8 nA. The currents are read as 2 us averages, because the simulator's trapezoidal rule rings on the supplies' branches once PD has switched. This run is on the circuits of commit c0f4d6a (extracted conveyors and bias reference, the other blocks schematic), outside CI.

## Application notes

The figures in this section come from wake runs at tt on commit 4f67ff7, whose circuits are those of commit 30836de (extracted conveyors and bias reference, the other blocks as schematics). The nominal rows are the sign-off run's.

**VCM source.** The VCM pin carries the signal currents of R2, R3, R4, the trim bank and the triode MOS back to the common-mode source, so its source impedance enters the loop. Wake runs at tt with the VCM source at 3 kOhm and 10 kOhm (`signoff sim signoff/iccii_osc.toml wake --corner tt --samples 0 --at rvcm=3000,10000` on commit 4f67ff7, whose circuits are those of commit 30836de; extracted conveyors and bias reference, the other blocks as schematics), beside the nominal 1 kOhm of the sign-off run, gave:

| VCM source | Code | Wake cycles | Amplitude | THD | Overshoot after the kick | function_ok |
|---|---|---|---|---|---|---|
| 1 kOhm (sign-off run) | 11 | 9.93 | 308.6 mVpp | -45.9 dBc | 3.3% | 1 |
| 3 kOhm | 11 | 12.53 | 307.3 mVpp | -45.5 dBc | 1.2% | 1 |
| 10 kOhm | 10 | none | none | none | none | 0 |

At 10 kOhm the kick's 965 mVpp decays to about 39 mVpp within 100 us of release, the envelope then grows slowly, to 219 mVpp at 700 us, and READY never rises. The source must therefore stay at or below 3 kOhm from DC to 100 kHz. The pin also sinks the load's DC current through R4, so a larger source lowers VCM and with it the amplitude: a 100 kOhm source decoupled by 1 nF fails the amplitude and wake-up rows.

**Load and common mode.** OUT is the X terminal of the third conveyor, so its load adds to G4 and moves the frequency, and the regulated amplitude is a fixed share of VCM. Wake runs at tt on the same commit (`--at rload=1e12 --at cload=1e-15`, `--at vcm=0.80,0.90`, and with the trim code held at 11 by the wake bench's WAKE_CODE, `--at rload=1e12`, `--at cload=1e-15` and both together) gave:

| Condition | Code | Untrimmed frequency | Amplitude | THD | Overshoot after the kick |
|---|---|---|---|---|---|
| 2 pF and 1 MOhm (nominal, sign-off run) | 11 | 95.40 kHz | 308.6 mVpp | -45.9 dBc | 3.3% |
| Open load (1 fF, 1 TOhm) | 13 | 91.16 kHz | 310.0 mVpp | -48.7 dBc | 52.4% |
| Open load, code held at 11 | 11 | 91.16 kHz | 310.2 mVpp | -46.1 dBc | 48.9% |
| Nominal load, code held at 13 | 13 | 95.40 kHz | 308.4 mVpp | -48.4 dBc | 4.0% |
| 2 pF alone (1 TOhm), code held at 11 | 11 | 91.72 kHz | 309.1 mVpp | -47.0 dBc | 24.5% |
| 1 MOhm alone (1 fF), code held at 11 | 11 | 94.76 kHz | 309.5 mVpp | -45.4 dBc | 26.6% |
| VCM at 0.80 V | 11 | 95.15 kHz | 288.9 mVpp | -47.6 dBc | 3.4% |
| VCM at 0.90 V | 11 | 95.67 kHz | 328.0 mVpp | -44.9 dBc | 3.7% |

Removing the load lowers the untrimmed frequency by 4.4%, about two trim steps, so the trim code must be chosen with the real load in place. The amplitude follows VCM at about 0.39 mVpp per mV. The 1 MOhm moves the frequency most (its 1 uS is about 9% of G4). With OUT unloaded the envelope overshoots by about half after the kick whatever the code, and either half of the nominal load alone leaves about a quarter: in the open-load run at code 11 the envelope is 140 mVpp 10 to 20 us after release against 250 mVpp with the nominal load at code 13, then grows to 435 mVpp by 50 us, so the net excess of G2 at the kick is larger when OUT is not loaded. The circuit path by which OUT's load damps the kick was not probed. Every row is still met in these runs, and READY is high at their end, but the overshoot is over the 20% we aim at, and the project's list of open items (signoff/pending) holds it.

## Phase noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the macro's phase noise is an estimate from .noise, carried through the model's node equations. The model notes (Phase noise) give the estimate with its method and what it leaves out.

## Layout

Only the core is drawn so far: the conveyor (placed three times) and the bias reference, by layout/draw_core.py with klayout.db. Both are DRC clean in KLayout and Magic and match their schematics in netgen. The amplitude regulator, the READY comparator, the trim bank, the kick, the core's capacitors and resistors and the top are not drawn, so the macro has no outline yet.

| Cell | Width | Height | Area |
|---|---|---|---|
| iccii | 167.3 um | 181.8 um | 30,421 um2 |
| bias_ref | 136.3 um | 123.7 um | 16,868 um2 |
| Three conveyors and the bias reference | | | 108,131 um2 |

The sizes are the bounding boxes of the GDS that `make layout` drew in the sign-off run of commit 8eee441, read with klayout.db. The core's MIM capacitors (C2, C5a and C5b) add 19,934 um2 of cap_mim_m3_1 on their own.

![Drawn conveyor](layout_iccii.png)

![Drawn bias reference](layout_bias_ref.png)

## Figures

| Figure | Source | Made by |
|---|---|---|
| sheet_wake_tt.png | macro (extracted core, schematic regulator), sign-off run of commit 8eee441 | `make datasheet-plots` on that run's build folder |
| sheet_spectrum_tt.png | the same | the same |
| sheet_amplitude_thd.png | the same | the same |
| records_frequency.png | model beside short transistor runs (extracted core, schematic regulator, bank and kick), model bench on commit 8eee441, trim points bench on commit 2376ce3 | `make records` |
| layout_iccii.png, layout_bias_ref.png | drawn layout, commit 30836de (the conveyor's plot was made on commit 654ce64, and its cell has not changed since) | `make layout-png` |

tools/datasheet_plots.py reads the build folder that signoff leaves (build/signoff/iccii_osc by default): spec/values.csv, and the waveforms that the wake bench keeps in spec/wake/CORNER/wake.dat. It also prints the tables of this datasheet's electrical characteristics and wake-up. The PNGs are generated files, committed with their script.
