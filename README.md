# iccii_osc

iccii_osc is a SKY130 hard macro that generates a 100 kHz, 300 mVpp sine from a single 1.8 V
supply. It excites resistive and capacitive sensor bridges in place of an RC-filtered GPIO square
wave. The core is the three-conveyor, single-resistor-controlled oscillator of case A, built on
three inverting second-generation current conveyors (ICCII-) with two 20 pF MIM capacitors and
res_high_po resistors. A 5-bit bank trims the frequency, an amplitude loop holds the output
level, and a ready flag rises once the waveform is good. The macro powers down between
measurements and wakes in a bounded number of cycles.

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
  amp_reg:  detectors on OUT and b, hold node, triode MOS on a, AMP and AMPREF
  ready_cmp: window of AMP around AMPREF, filtered, drives READY
```

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VCM | input | 0.85 V common mode from an external source |
| PD | input | high powers the macro down |
| T4 to T0 | input | trim code, T4 is the MSB |
| OUT | output | sine about VCM, 300 mVpp |
| READY | output | high once the amplitude is within 10% of final |

## Results

The table is build/signoff/iccii_osc/spec/table.md of the sign-off run that `.ci/run` made in a
fresh clone of commit f350f16, with an empty HOME. Every figure comes from the schematic with
estimated wire loads; no block is drawn or extracted yet. The verdict of that run was SIGNOFF OPEN:
the two mismatch rows and the model row are not met, and each stands in signoff/pending with its
reason.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole macro oscillates from power-down release and flags ready, typical | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Whole macro oscillates from power-down release and flags ready, every corner | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Frequency error from 100 kHz at the best trim code of each corner | at least -2, at most 2 | -0.5454 | % | slow_cold | -0.5454 | -0.08 | met on the schematic |
| Untrimmed frequency at the nominal trim code (reported, not bound) | no limit | 97.629 | kHz | tt | 81.394 | 119.78 | measured on the schematic (stretch) |
| Power-down release to amplitude within 10% of final with ready high | at most 25 | 15.387 | cycles | slow_cold | 8.7419 | 15.387 | met on the schematic |
| Steady output amplitude, peak to peak | at least 255, at most 345 | 320.06 | mV | fast_hot | 299.49 | 320.06 | met on the schematic |
| Steady output amplitude, peak to peak, mismatch run | at least 255, at most 345 |  | mV |  |  |  | not measured |
| THD over 32 settled cycles | at most -36 | -39.22 | dBc | fast_hot | -43.065 | -39.22 | met on the schematic |
| THD over 32 settled cycles, mismatch run | at most -36 |  | dBc |  |  |  | not measured |
| THD over 32 settled cycles, stretch goal | at most -46 | -39.22 | dBc | fast_hot | -43.065 | -39.22 | missed on the schematic (stretch) |
| Active supply current | at most 70 | 53.097 | uA | tt | 53.097 | 53.097 | met on the schematic |
| Power-down current drawn from VDD and VCM together | at most 100 | 7.5589 | nA | fast_hot | 7.5589 | 7.5589 | met on the schematic |
| Power-down current drawn from VDD and VCM together, stretch goal | at most 20 | 7.5589 | nA | fast_hot | 7.5589 | 7.5589 | met on the schematic (stretch) |
| Phase margin of each feedback loop with its real load | at least 45 | 75.727 | deg | fast_hot | 75.727 | 90.403 | met on the schematic |
| Bias reference start-up after power-down release and after a supply ramp | at most 10 | 0.0778 | us | slow_cold | 0 | 0.0778 | met on the schematic |
| Model wake-up cycle count against transistors | at least -15, at most 15 |  | % |  |  |  | not measured |

In the mismatch run at tt, 5 of the 10 samples end with no settled oscillation or with READY low
and print no amplitude, and the other 5 give 212.8 to 304.1 mVpp and -46.1 to -40.0 dBc. The
design notes say what is known of the cause.

![Wake-up at tt](doc/wake_tt.png)

The plot is `make wake-plot` at tt and code 12, from the schematic.

The open items, with their reasons, are in signoff/pending, which CI prints.

## Running it

Two commands do everything on a fresh machine with the tools below:

```
make wake-plot   # simulates the macro waking at tt and writes build/wake_tt.png of OUT and READY
make test        # the whole test suite: pytest, then signoff run signoff/iccii_osc.toml
```

`.ci/run` installs the Python packages (numpy, scipy, matplotlib, pytest) and make, and calls
`make test`. `make crossings` runs the trim and wake benches at corner crossings outside CI.

The project needs ngspice and the sky130A kit under $PDK_ROOT, and `signoff`, the sign-off
command installed on this machine. signoff runs the benches at each corner and in a fixed-seed
mismatch run and holds each figure to the specification. Its last line is the verdict, and only
SIGNOFF PASS is signed off.

The wake bench at tt (the 150 us untrimmed run and the 720 us wake run, one thread) took 56 s of
CPU time with the first cut of the conveyor and regulator, and the 300 us run of `make wake-plot`
takes 30 s. At fast_hot the same wake bench takes about 8 minutes, because the simulator takes
three times as many steps there. The whole `.ci/run` of commit f350f16 took 6 min 17 s of wall time
and 26 CPU-minutes on 8 cores.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one hand-written SPICE subcircuit for each block, and the top, iccii_osc.spice |
| benches | ngspice decks and the command benches (Python) that signoff runs |
| iccii_osc | the measurement code of the benches (frequency, amplitude, THD, wake-up) and the trim law |
| signoff | the configuration, the locked limits and the pending list |
| tests | pytest tests of the measurements, and the planted faults |
| doc | design notes and the design review |
