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

The table is spec/table.md of the sign-off run that CI makes (`make test` on this commit). Every
figure comes from the schematic with estimated wire loads; no block is drawn or extracted yet.

RESULTS_TABLE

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

One wake run (the 720 us transient after release, with the 150 us untrimmed run before it) took
RUN_TIME of CPU time on one thread at tt (WAKE_RUN). A whole `signoff run` took CI_TIME of wall
time on 8 cores (CI_RUN).

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one hand-written SPICE subcircuit for each block, and the top, iccii_osc.spice |
| benches | ngspice decks and the command benches (Python) that signoff runs |
| iccii_osc | the measurement code of the benches (frequency, amplitude, THD, wake-up) and the trim law |
| signoff | the configuration, the locked limits and the pending list |
| tests | pytest tests of the measurements, and the planted faults |
| doc | design notes and the design review |
