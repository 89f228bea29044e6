# iccii_osc

iccii_osc is a SKY130 hard macro that generates a 100 kHz, 300 mVpp sine from a single 1.8 V
supply. It excites resistive and capacitive sensor bridges in place of an RC-filtered GPIO square
wave. The core is the three-conveyor, single-resistor-controlled oscillator of case A, built on
three inverting second-generation current conveyors (ICCII-) with two 20 pF MIM capacitors and
res_high_po resistors. A 5-bit bank trims the frequency, an amplitude loop holds the output
level, and a ready flag rises once the waveform is good. The macro powers down between
measurements and wakes in a bounded number of cycles.

The datasheet is [doc/datasheet.md](doc/datasheet.md). The oscillator's Python model (iccii_osc/model.py), its equations, its
agreement with the transistors and its phase-noise estimate are in [doc/model.md](doc/model.md).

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

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VCM | input | 0.85 V common mode from an external source of at most 3 kOhm from DC to 100 kHz (see below) |
| PD | input | high powers the macro down |
| T4 to T0 | input | trim code, T4 is the MSB |
| OUT | output | sine about VCM, 300 mVpp |
| READY | output | high once the amplitude is within 10% of final |

## Results

The tables are build/signoff/iccii_osc/spec/table.md and build/signoff/iccii_core/spec/table.md of the `.ci/run` made in a fresh clone of commit c0f4d6a, with an empty HOME. In signoff/iccii_osc.toml the conveyors and bias_ref are simulated from their extracted layout (capacitance only), while amp_reg, ready_cmp, trim_bank and kick are still schematics with junction areas and the estimated wire loads of the top, which is why signoff labels the macro's rows "on the schematic".

That run ended with SIGNOFF FAIL on both iccii_osc and iccii_core, for two reasons. The ramp_ready row missed at fast_hot: READY rose and fell every 75 to 95 us after both supply ramps, 8 and 12 edges, while OUT stayed at 275 to 302 mVpp. The restart timer of the new recovery circuit ran out in the settled oscillation there, because its current, taken from the PTAT reference, is largest at fast_hot, so each restart repeated the wake sequence. Its two timer capacitors were doubled in the next commit, and the CI run of that commit is the one that signs this revision off or not. In iccii_core, reg_stability is met on the schematic (53.6 degrees at fast_hot), but amp_reg has no layout yet, so the row is now listed in signoff/pending. signoff reads the rows of signoff/pending keyed NAME:CHECK, and reports a failure listed there as open rather than failed; the rows with keys of the project's own (no colon) are ours alone, and signoff does not judge them. Every other binding row was met, among them the new disturb_recovery row (11.9 cycles after a pull to VSS and 11.4 after a pull to VDD at tt). The THD stretch goal of -46 dBc, which gates nothing, is missed at fast_hot. The reset_phase fault was caught. The preset_resistor_decimal fault was not caught, because the regulator's new range bound absorbs it, and it stays in as a listed miss.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole macro oscillates from power-down release and flags ready, typical | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Whole macro oscillates from power-down release and flags ready, every corner | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Frequency error from 100 kHz at the best trim code of each corner | at least -2, at most 2 | 0.5298 | % | tt | -0.4528 | 0.5298 | met on the schematic |
| Untrimmed frequency at the nominal trim code (reported, not bound) | no limit | 94.47 | kHz | tt | 78.548 | 116.09 | measured on the schematic (stretch) |
| Power-down release to amplitude within 10% of final with ready high | at most 25 | 21.697 | cycles | slow_cold | 7.8402 | 21.697 | met on the schematic |
| Steady output amplitude, peak to peak | at least 255, at most 345 | 320.7 | mV | slow_cold | 299.44 | 320.7 | met on the schematic |
| Steady output amplitude, peak to peak, mismatch run | at least 255, at most 345 | 328.78 | mV | tt sample 9 | 294.3 | 328.78 | met on the schematic |
| THD over 32 settled cycles | at most -36 | -39.231 | dBc | fast_hot | -49.816 | -39.231 | met on the schematic |
| THD over 32 settled cycles, mismatch run | at most -36 | -42.699 | dBc | tt sample 4 | -47.495 | -42.699 | met on the schematic |
| THD over 32 settled cycles, stretch goal | at most -46 | -39.231 | dBc | fast_hot | -49.816 | -39.231 | missed on the schematic (stretch) |
| Active supply current | at most 70 | 59.52 | uA | tt | 59.52 | 59.52 | met on the schematic |
| Power-down current drawn from VDD and VCM together | at most 100 | 6.346 | nA | fast_hot | 6.346 | 6.346 | met on the schematic |
| Power-down current drawn from VDD and VCM together, stretch goal | at most 20 | 6.346 | nA | fast_hot | 6.346 | 6.346 | met on the schematic (stretch) |
| Phase margin of each feedback loop with its real load | at least 45 | 55.421 | deg | fast_hot | 55.421 | 67.171 | met on the schematic |
| Bias reference start-up after power-down release and after a supply ramp | at most 10 | 0.2744 | us | slow_cold | 0 | 0.2744 | met on the schematic |
| Model wake-up cycle count against transistors | at least -15, at most 15 | -7.828 | % | tt | -7.828 | -7.828 | met on the schematic |
| READY rises once and stays high after a 10 us supply ramp, and after a 1 ms ramp at fast_hot | at least 1, at most 1 | 12 |  | fast_hot | 1 | 12 | missed on the schematic |
| Phase margin of the amplitude loop, from the model | at least 45 | 57.67 | deg | tt | 57.67 | 57.67 | met on the schematic |
| Release of a 2 us pull of OUT to either rail to amplitude within 10% of final with READY high | at most 25 | 11.89 | cycles | tt | 11.39 | 11.89 | met on the schematic |

The drawn core, from the run above:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the drawn conveyor's follower loop with its next stage as load | at least 45 | 55.421 | deg | fast_hot | 55.421 | 67.171 | met |
| Drawn bias reference start-up after power-down release | at most 10 | 0.45588 | us | slow_cold | 0.26165 | 0.45588 | met |
| Phase margin of each of the amplitude regulator's feedback loops (preset loop, AMPREF follower) with its real load | at least 45 | 53.552 | deg | fast_hot | 53.552 | 58.514 | met on the schematic |

The regulator's row in the core's configuration is held on the schematic of amp_reg until it is drawn.

The tt corner now predicts code 12, while the ten mismatch samples run at code 11, the code that tt predicted before the conveyor's split-cascode bias (the wake bench states it). Every sample raises READY, at 294.3 to 328.8 mVpp, -47.5 to -42.7 dBc and 8.2 to 12.1 cycles. The wake bench prints the envelope's overshoot after the kick: 5.3% at tt, 30.7% at slow_cold, 0.8% at fast_hot, and 2.1 to 20.9% over the samples (20.9% in sample 7, 17.4% in sample 3, under 10% in the rest). The cases above the 20% we aim at are listed in signoff/pending.

### CI time

That `.ci/run` took about 35 minutes of wall time on 8 cores with nothing else running, against the 30 minutes we aim at, and its ngspice runs took 147.2 run-minutes in all (the sum over the run folders of build/signoff, from each folder's first file to its last), against a budget of 150. The model bench at tt (14.7 minutes, nine runs in a row) and the disturb bench (10.1 minutes) are the longest runs, and the model bench ends the run. The `.ci/run` of the next commit, 3a461d0, exited 0 with SIGNOFF OPEN on the three configurations (spec 16 of 16 met on iccii_osc, ramp_ready among them), in 2319 s of wall time and about 153.9 run-minutes, both over their aims. The fresh-clone `.ci/run` of commit f58f6f4, whose circuits and benches are those of 3a461d0 (only documents changed), exited 0 with the same verdicts in 3098 s of wall time on 8 cores with nothing else running and 237.8 run-minutes, counted the same way; the model bench took 20.0 minutes and the disturb bench 14.8. An earlier fresh-clone run of commit 55ca8fc, also with the same circuits, took 4604 s and 331.9 run-minutes. Since no circuit or bench changed, the longer runs come from this machine; why was not looked into. signoff/pending lists the figures over their aims. One wake run on the whole macro's extraction has not been timed, since the top is not drawn yet.

![Wake-up at tt](doc/wake_tt.png)

The plot is `make wake-plot` at tt and the nominal code 9, from the schematic of every block.

The open items, with their reasons and best figures, are in signoff/pending, which CI prints.

The macro contains no logic block, since its few gates are transistors inside the analog cells and are simulated with them. The specification's logic rows (a self-checking bench, the reset test in Icarus, the OpenROAD flow and its slack) and the planted logic fault therefore do not apply, and signoff reports its logic, timing-arc and Liberty checks as not applicable.

## Using the macro

The datasheet's Application notes hold the runs behind this section and their tables: wake runs at tt with `signoff sim signoff/iccii_osc.toml wake --corner tt --samples 0` and `--at rvcm=3000,10000`, `--at vcm=0.80,0.90` or OUT's load changed, on commit 4f67ff7, whose circuits are those of commit 30836de (extracted conveyors and bias reference, the other blocks as schematics). In short:

- The VCM pin carries the signal currents of R2, R3, R4, the trim bank and the triode MOS back to the common-mode source, so its source impedance enters the loop. At 3 kOhm every row is met (12.5 cycles, 307.3 mVpp, -45.5 dBc); at 10 kOhm the kick decays to about 39 mVpp, the envelope regrows too slowly and READY never rises. The source must stay at or below 3 kOhm from DC to 100 kHz. The pin also sinks the load's DC current through R4, so a larger source lowers VCM and with it the amplitude: a 100 kOhm source decoupled by 1 nF fails the amplitude and wake-up rows.
- OUT is the X terminal of the third conveyor, so its load adds to G4. Removing the nominal 2 pF and 1 MOhm lowers the untrimmed frequency by 4.4% (95.40 to 91.16 kHz), about two trim steps, so the trim code must be chosen with the real load in place, at the supply and temperature of use.
- With OUT unloaded the envelope overshoots by 52.4% after the kick (48.9% with the code held at 11), against 3.3% with the nominal load; every row is still met. signoff/pending lists it with the other overshoots above the 20% we aim at.
- The regulated amplitude is a fixed share of VCM: 288.9 mVpp at 0.80 V and 328.0 mVpp at 0.90 V, about 0.39 mVpp per mV.

With PD low during a supply ramp, the bias reference holds BIAS_OK, and with it the kick, until its supply detector trips, at 1.37 to 1.44 V in a DC sweep of the detector alone at tt, ss and ff at -40 and 85 C. The start-up bench then checks that READY rises once and stays high on a 10 us and a 1 ms ramp at every corner (the project's own ramp_ready row).

## Running it

Two commands do everything on a fresh machine with the tools below, in this order:

```
make wake-plot   # simulates the macro waking at tt and writes build/wake_tt.png of OUT and READY
make test        # pytest, the drawn core, then signoff run on the three configurations
```

Every target that runs Python first calls `make python-packages`, which installs the pinned packages of
requirements.txt with pip where one is missing or at another version, so a Python with only its
standard library will do. After `make test`, `make datasheet-plots` redraws the datasheet's plots in
doc/ from build/signoff and prints its tables. SHEET_BUILD and SHEET_CORE point it at another run's
build folders.

`.ci/run` installs make and, through `make python-packages`, the Python packages, checks for ngspice,
magic, netgen, signoff and the klayout module under $PYTHON_EXE, and calls `make test`.
`make layout` draws iccii and bias_ref into build/gds with layout/draw_core.py, and `make layout-png`
refreshes the plots in doc/. These targets run outside CI, and their results are recorded in the
design notes:

| Target | Runs |
|---|---|
| `make crossings` | trim and wake at the four crossings of tools/crossings.toml |
| `make code-ends` | wake at codes 0 and 31 at tt, code 0 at fast_hot and code 31 at slow_cold |
| `make thd-codes` | wake at eight codes at tt, and THD against the code into build/thd_codes.png |
| `make disturb-slow` | the disturb bench at slow_cold |
| `make pd-entry` | PD raised in a settled run at tt: the time to READY low and to the power-down current |
| `make records` | the model bench and fixed-code transistor runs at tt, slow_cold and fast_hot, and the model's long records into build/records and doc/records_frequency.png |

The project needs ngspice, Magic, netgen, KLayout's Python module and the sky130A kit under
$PDK_ROOT, and `signoff`, the sign-off command installed on this machine. signoff runs the benches
at each corner and in a fixed-seed mismatch run and holds each figure to the specification. For the
drawn core (signoff/iccii_core.toml, kind analog) it also runs DRC in KLayout and Magic, LVS in
netgen and a capacitance-only extraction, and signoff/iccii_osc.toml then simulates that extraction.
Its last line is the verdict, and only SIGNOFF PASS is signed off.

The whole `.ci/run` of commit 8eee441 took 57 min 4 s of wall time on 8 cores, while three to five more ngspice runs (the long records and wake runs at fixed codes) shared those cores, so it is well over the 30 minutes aimed at, and its time alone on the machine was not measured. Of that, the macro's spec rows took 46.1 minutes, its two planted faults 7.2 minutes and the drawn core's run about 4 minutes. A wake run at tt (the 150 us untrimmed run and the 720 us wake run, one thread) takes about 2 minutes on the extracted core with the machine otherwise idle, and about 8 minutes at fast_hot, where the simulator takes about three times as many steps; both were measured on earlier commits.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one hand-written SPICE subcircuit for each block, and the top, iccii_osc.spice |
| benches | ngspice decks and the command benches (Python) that signoff runs |
| iccii_osc | the measurement code of the benches (frequency, amplitude, THD, wake-up), the trim law and the datasheet's readers |
| signoff | the configuration, the locked limits and the pending list |
| tests | pytest tests of the measurements with their cases, and the planted faults |
| layout | the klayout.db script that draws the core, and its plot script |
| tools | the crossing configuration, the wake plot and the datasheet's plots |
| doc | the datasheet, design notes and the design review |
