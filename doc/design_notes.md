# Design notes

Each entry is a failure met while designing, with its cause and its fix. Figures are from schematic runs at the corner named.

## bias_ref

- **Header on in power-down.** The first buffer chain gave the header gate the inverse of PD, so the header conducted in PD and 169 uA flowed into the VDDA pull-down at tt. The chain was reordered so that PD reaches the header gate through two inversions.
- **Model check failure at ss.** A pfet_01v8 of W = 0.42 um and L = 20 um stopped ngspice at ss with "Pclm is not positive". The start-up pull-up is now two devices of L = 8 um in series.
- **Header leakage.** The 40 um header at L = 0.15 um leaked 1.7 uA at fast_hot. At L = 0.5 um it leaks 15 pA for each 20 um device, and two such devices drop 18 mV at 60 uA at slow_cold.
- **Logic leakage.** Minimum-length inverters leaked about 100 nA in PD at fast_hot. Every logic device of the macro now has L = 0.5 um, which brings bias_ref to 0.3 nA there.
- **Supply detector threshold.** The first divider tripped at 1.61 V at slow_cold, with no margin below the 1.62 V supply. The tap ratio was raised, and the detector then tripped at 1.26 V (tt) and 1.51 V (slow_cold), but at fast_hot as soon as the reference itself ran, because the comparator's pull-up was a copy of the reference current: a starved reference read as a good supply.
- **BIAS_OK at 0.5 V and READY at 1.1 V on a 1 ms supply ramp.** The CI run of commit 57a2b0e made READY rise twice on the start-up bench's 1 ms ramp at fast_hot. Its waveforms, and a rerun that saved the inner nodes, show BIAS_OK following VDD from about 0.5 V, the kick firing at 0.58 V, and READY high for 20 us at 1.14 to 1.18 V while OUT carried 17 to 42 mVpp: the detectors and the replica were both starved, so AMP and AMPREF sat together at 0.17 V inside the window. The oscillator then started from almost nothing at 1.98 V and overshot to 877 mVpp. The detector is now self-biased from the tap: a unit NMOS against eight units that sit on XRQS, with XRQ below both, so that the tap trips at a Vgs plus a multiple of UT ln 8, whose temperature slopes cancel. Its own bench (a DC sweep of VDD, not kept) gave trips of 1.37 to 1.44 V at tt, ss and ff at -40 and 85 C, and 19 mV of spread over ten tt samples once the devices were 8/4 and the lvt mirror 4/8 (4/4 and 2/2 gave 60 mV). A starved mirror or tap leaves its output low, so every failure reads as a low supply. On the ramp, the bias reference alone now raises BIAS_OK at 1.41 V at all three corners, and the macro's kick fires at 1.43 V at fast_hot.
- **1.3 uA in power-down once drawn.** The start-up node floated in power-down, and n-well leakage let it turn on the start-up device, which pulled 1307 nA at tt from the clamped mirror gate. A pull-down now holds it low in power-down, and the pd bench on the extracted core reads 0.56 nA at slow_cold and 4.72 nA at fast_hot.

## iccii

- **Z offset of 3 uA.** The lvt PMOS current depended strongly on width and drain voltage at L = 0.5 um. The cell now repeats identical units, with L = 1 um for the bottom devices, L = 2 um cascodes and a larger cascode drop.
- **beta of 0.94.** An L = 0.5 um PMOS mirror load gave the first stage a gain of about 3. A cascoded mirror load raised the loop gain to about 140, and beta is now 0.986 at tt.
- **HD2 of -39 dBc.** The two pairs see opposite common modes, so with their bodies on VSS the body effects no longer cancel. The bodies now sit on the midpoint of each degeneration resistor, which needs a deep n-well around each pair in the layout.
- **beta of 0.93 and 12 mV of X offset at fast_hot.** The output device's Vsg of about 0.25 V pushed the load cascode into triode. The output devices have L = 1 um, the load cascodes get their own bias from a resistor tap, and the PMOS cascode drop is 0.25 V.
- **37 degrees of margin with the output load.** Miller compensation with a nulling resistor could not hold 45 degrees at every corner. The 290 fF capacitor now returns to the load cascode's source, which gives 54.9 degrees at fast_hot (benches/stab.sp).
- **Power-down leakage.** Pulling the mirror-load and output gates to VDD in power-down leaked 5.8 nA at fast_hot. Those pull-ups were removed. X and Z stay isolated because every cascode gate that faces them goes to VDD.
- **Tail headroom at slow_cold.** With Y at 0.63 V the tail sources keep 171 mV, about 2.7 times their saturation voltage, and the follower still reaches the full 0.63 to 1.07 V span (benches/iccii_char.sp at slow_cold). No change was needed.
- **Z output conductance.** benches/iccii_char.sp gives 0.038 uS at tt, 0.036 uS at slow_cold and 0.047 uS at fast_hot, the worst of Z at 0.63, 0.85 and 1.07 V, so each Z output takes about 0.3% of G2.
- **Mismatch of the first cut.** Ten tt samples of benches/iccii_char.sp gave small-signal alpha of 0.921 to 1.079, Z offset of -1.62 to +0.88 uA and X offset of -16 to +28 mV. The Z path was a quarter-size copy mirrored four times up through 4 um2 devices near weak inversion, and the Z source and the X sink came from different references. The mirrors are now sized from Pelgrom's law: repeated 4/4 units with 0.2 V of res_high_po degeneration, a turnaround that feeds the PMOS bias from a copy of the sink unit, 20/2 pair devices, and an output device split 4:1 by matched resistors. The same ten samples now give alpha of 0.9863 to 1.0002, beta of 0.9919 to 0.9984, Z offset of -54.7 to +104.8 nA and X offset of -8.51 to +5.38 mV, with a lag of 2.07 to 2.08 degrees and 15.7 to 16.1 uA each. One sample is above the 100 nA we aimed at for the Z offset and three are beyond 5 mV of X offset. The macro's mismatch rows hold with them, so no further area was spent.
- **25 MHz oscillation inside the follower.** With the resized mirrors, x1 and node d carried about 130 mVpp at 25 MHz in the macro. The Ahuja-style inner loop through the load cascode's source had lost its margin to the Cgs of the 32/2 cascodes. The load cascodes are now 8/1 and the split cascodes 64/1, at the same area, and the stab bench (double injection at the X sense pin, plus a 20 mV step at Y in every position) reads 66.6, 69.1 and 62.6 degrees at tt, slow_cold and fast_hot on the schematic. The inner loop on its own keeps only 13.6 degrees at tt and 11.3 degrees at fast_hot. It shows no ringing in the step runs, but it is thin, and a larger cascode would need a new look at it.
- **Z mirror out of headroom at slow_cold.** After the body-effect fix in amp_reg, THD at slow_cold was still -32.8 dBc. Current probes in the slow_cold wake run showed the H2 coming from the Z outputs, 7.4% of G2's current in Z1 against 0.24% at tt. The bias reference's current is PTAT (about 0.7 uA at slow_cold against 1 uA at tt, from the ratio of the supply currents), so each follower's 2 uA of signal current moves its class-A output device over most of its range. An operating point of one conveyor at ss, 1.62 V and -40 C with 2.5 uA sourced from X showed why: the Z mirror's diode (4/4 units with 0.2 V of degeneration) carried 1.25 uA, its gate rose to 1.20 V, and the quarter-copy cascode above it was left with 50 mV, at the edge of triode. With a 46.8 kOhm load (the bank at code 24) and 120 mV at Y, Z1's current carried 4.8% of H2 and 5.9% of H3 in that bench. At 0.16 V of degeneration it carries 0.47% and 2.1%, and the slow_cold wake run gives -49.8 dBc. Lower degeneration raised H2 again (1.6% at 0.1 V) and costs matching, so 0.16 V was kept. Ten tt samples of the extracted conveyor then give alpha of 0.989 to 1.005, beta of 0.988 to 0.999, X offset of -9.4 to +2.2 mV (two samples beyond 5 mV), Z offset of -22 to +106 nA (one above 100 nA), a lag of 2.27 to 2.30 degrees, a worst large-signal alpha of 0.978 over the Y sweep, and -57.4 to -55.9 dBc of distortion.
- **Split cascodes out of headroom with fast transistors, 85 C and 1.62 V.** The crossing's wake gave -28.3 dBc (see Crossings). The split cascodes took the shared cascode gate, which sits a fixed drop below VDDA, and at that corner the reference's PTAT current (1.33 uA) and the low supply left them 9 mV of VSD with X at 1.1 V and 3.9 uA sourced, while the output device kept 180 mV (schematic operating point of one conveyor on bias_ref, not kept). A fixed step above the shared gate cannot share that out, because at slow_cold the output device had only 112 mV in the same case, and at the crossing the split cascodes were so deep in triode that raising their gate by 0.2 V still left them 61 mV. The split cascodes now take their gate from a divider of their own, psplit: a unit of the turnaround current into 616 um of res_high_po to VSS. The PTAT drop rises where the lvt Vsg falls, so the split sources stay near 1.2 V. A switch opens the divider in power-down and psplit is clamped to VDD. Sweeps of the divider (600 to 720 um, schematic) showed how narrow the window is: 624 um left the output device 99.7 mV at slow_cold on the extraction, and 660 um left it 86 mV. The cost is 1 uA a conveyor at tt (the wake bench's idd_ua is 59.4 uA at tt, from 56.3). The crossing's wake on the extracted conveyor now gives -44.5 dBc, 10.7 cycles, 298.8 mVpp and 0.4% of overshoot with READY high, at code 4 (`signoff sim tools/crossings.toml wake --corner ff_hot_low_supply --samples 0` on commit 2603e10).
- **Z source cascodes moved with them, and moved back.** The Z source cascodes had the same fault at that crossing: 21 mV of VSD and 0.81 uS of Z conductance at Z = 1.07 V (schematic, one conveyor on bias_ref). On a tap 8% above psplit they kept 138 mV and 0.22 uS, but their 8/8 units, which run at 1.33 uA with L = 8 um, were then left near the edge of saturation against the turnaround that sets their current, and iccii_char gave a Z offset of 462 nA at that crossing against 5 nA before (`signoff sim tools/crossings.toml iccii_char --corner ff_hot_low_supply --samples 0` on commit 5e44b63). They are back on the shared gate.
- **Headroom with X at 1.1 V.** benches/iccii_char.sp now biases its conveyors from bias_ref through its header, as in the macro, because psplit follows the reference's current, and a third conveyor with 3.9 uA sourced from X prints the VSD left on the output device (room_out_mv), on the split cascodes (room_split_mv, read at the copy cascode's source, which carries the same current through the same resistor) and on the copy cascode (room_copy_mv). The extracted figures below come from `signoff sim tools/crossings.toml iccii_char --corner CORNER --samples 0` on commit 5e44b63 (slow_cold and the ff crossing), on a later state that differed from it only in capacitors and in the Z source cascodes' gate, neither of which moves these DC points (tt and fast_hot), and on commit 2603e10 (the ss crossing; the ff crossing there repeats 126.5, 42.8 and 55.4 mV, with a Z offset of 5.3 nA).

  | Corner | room_out_mv | room_split_mv | room_copy_mv |
  |---|---|---|---|
  | tt | 271.7 | 108.3 | 92.4 |
  | slow_cold | 102.2 | 147.7 | 26.7 |
  | fast_hot | 424.0 | 107.3 | 119.9 |
  | ff, 85 C, 1.62 V, low passives | 127.0 | 42.6 | 55.2 |
  | ss, -40 C, 1.62 V, low passives | 119.0 | 139.8 | 142.0 |

  The shared gate left 180 mV, 9 mV and 112 mV for the first two columns at the ff crossing and at slow_cold in the same case (schematic). The copy cascode's 27 mV at slow_cold is what the shared gate left before too (the Z mirror's diode sits high there, see the previous entry). The split cascodes' 43 mV at the ff crossing is thin against 3.9 uA at 1.1 V, but the macro's own X peak is about 1.07 V at 2.3 uA.
- **A thin inner compensation loop.** benches/stab.sp now breaks the Ahuja-style loop through the load cascode's source by double injection at a pin of its own (XC, the compensation capacitor's return to X), with the follower loop opened at XS by a choke and a capacitor that hold XS at X's DC. With the follower loop closed, the capacitor's break leaves an unstable follower, so no margin can be read there. It prints inner_pm_deg, the worst over the four positions, apart from pm_deg, which it does not enter while it is under 45 degrees. The loop crosses near 33 MHz with X lightly loaded (x1 at code 0), close to the cascode's own pole at gm/Ccomp (about 15 MHz) and the split sources' poles. A capacitor from the output device's gate to VDDA lowers the crossing, and each step of it takes margin from X3's follower loop, whose 2 pF then sees a lower second pole. Schematic runs of the AC part at tt, slow_cold and fast_hot:

  | Gate capacitor | Ccomp | inner_pm_deg, tt / slow_cold / fast_hot | follower, worst position, tt / slow_cold / fast_hot |
  |---|---|---|---|
  | none | 0.29 pF | 14.9 / 21.3 / 13.3 | 65.3 / 68.4 / 60.5 (whole bench) |
  | 0.05 pF | 0.29 pF | 31.1 / 36.5 / 28.3 | 61.0 / 64.5 / 56.2 |
  | 0.07 pF | 0.29 pF | 36.5 / 41.5 / 33.4 | 59.4 / 63.1 / 54.6 |
  | 0.07 pF | 0.27 pF | 38.2 / 43.2 / 35.2 | 56.7 / 60.7 / 51.7 |
  | 0.1 pF | 0.29 pF | 42.1 at tt | 57.7 at tt |
  | 0.1 pF | 0.24 pF | 46.7 / 51.1 / 43.6 | 50.4 / 54.8 / 45.2 |
  | 0.2 pF | 0.29 pF | 58.3 at tt | 52.4 at tt |
  | none | 0.2 pF | 24.3 at tt | 51.9 at tt |
  | 0.05 pF from the gate to out_mid (Miller round the output device) | 0.29 pF | 59.4 at tt | 50.9 at tt |
  | none, split cascodes halved to 32/1 | 0.29 pF | 19.1 at tt | 65.6 at tt |

  On the extraction at fast_hot, 0.07 pF with Ccomp at 0.28 pF gave 40.9 degrees for the inner loop and 47.0 for pm_deg (the step on X3 overshot 21%), and 0.05 pF gave 37.3 and 48.7. The 0.05 pF step with Ccomp at 0.28 pF was drawn and run on the extraction: stab gave inner_pm_deg of 35.1, 37.4 and 36.9 degrees and pm_deg of 56.3, 61.4 and 49.5 degrees at tt, slow_cold and fast_hot, iccii_char's lag at tt rose from 2.29 to 2.33 degrees, and the wake at fast_hot and at the ff crossing met every row. At slow_cold, though, the untrimmed frequency fell to 78.48 kHz, the bank's law picked code 23, and the wake took 25.28 cycles with 32.4% of overshoot, against the 25 of wake_cycles (`signoff sim signoff/iccii_osc.toml wake --corner slow_cold --samples 0`). That row is met today, so the cell keeps its first compensation. On the extracted conveyor with the split bias, stab (`signoff sim signoff/iccii_core.toml stab --corner tt,slow_cold,fast_hot --samples 0`) gives inner_pm_deg of 21.8, 24.1 and 25.5 degrees (x1 at code 0 the worst, X3 at 54 to 68) and pm_deg of 63.3, 67.2 and 55.4 degrees at tt, slow_cold and fast_hot. The extraction's own capacitance on the output device's gate lifts the inner loop above the schematic's figures. A larger cascode current, or a gate capacitor together with a faster amplitude loop at slow_cold's top codes, would be the next steps.
- **Still open.** The follower's phase lag at 100 kHz is 2.07 degrees at tt in its own bench. In the macro it grows with the trim bank's load, and in the slow_cold wake run at code 24 the x1 follower lagged node d by 4.7 degrees. Each degree of lag adds about 1.7% of G2 to the excess that the triode MOS must absorb.

## Layout

- **A follower loop that the first stab bench could not see.** The closed-loop method of the first stab bench (T/(1-T) from the closed-loop gain) assumed matched pairs and reported 75.7 degrees, while a 20 mV step on the R4-loaded conveyor at fast_hot overshot 7.6%. The X pair now senses X through its own pin (XS), drawn beside X and tied to it at the top, so that the stab bench breaks the loop there by double injection. The drawn and extracted core keeps 56.1 degrees at fast_hot over ten mismatch samples, with no ringing in the step runs.
- **Split bias drawn.** The divider's resistor is a new strip of 28 segments in the third resistor row, XRPSPLIT_SRC shares XRPTAIL's strip, XPSPLIT_SRC sits at the end of the 8/8 PMOS units, and the divider's switch and psplit's clamp join the power-down devices. XC, the compensation capacitor's return, is drawn like XS: its track runs on to X's trunk, where the top can tie it with a short strap. The conveyor grew from 167.3 x 181.8 um to 167.3 x 183.9 um, and `signoff run signoff/iccii_core.toml --only drc,lvs,pex` passes. While the gate capacitor was tried, a Ccomp of 11.8 um failed capm.4 and m4.3, because the script's via3 array leaves too little enclosure at that width (11.9 um passed). The planted Z unit fault was renewed for the moved lines and still fails LVS on a patched copy.
- **Wire loads on the top.** iccii and bias_ref are drawn, and every row of signoff/iccii_osc.toml simulates their extraction (capacitance only). The wire-load estimates at the top (CWA, CWB, CWD, CWX1, CWOUT and the others) are kept, because they stand for the routing between the blocks, which is not drawn.

## amp_reg and ready_cmp

- **Loop wind-up.** The integrator ran away while the detectors lagged, and the loop collapsed. The preset comparator's pull-down now stays on after BIAS_OK as a clamp at the MOS's conduction edge.
- **Detectors read a huge amplitude at the kick.** Their capacitors were discharged after power-down. They are pulled to VDDA during the preset.
- **Model check failure at ss.** W = 0.42 um with L = 20 um stops ngspice at ss (Pclm negative). Those devices have L = 15 um.
- **No headroom in the error amplifier at slow_cold.** A pfet_01v8 needs a Vsg of about 1.15 V at 125 nA there. Every analog PMOS of the two cells is a pfet_01v8_lvt.
- **AMP 12 to 26 mV off VCM at the settled point.** The AMP and hold branches worked at different drain voltages. AMP is now compared with AMPREF, a buffered copy of the zero node, and a +8 mV offset in the regulator with -8 mV in the comparator moved READY's rise by 0.1 cycle in a scratch run with behavioural conveyors, which is not kept in the project.
- **Ringing.** Returning the AMP resistor straight to the hold capacitor tripled the integrator gain and the loop rang. The follower above replaced it.
- **Uneven copies.** Scaled widths did not give the intended current ratios. The cells now repeat unit devices.
- **Power-down leakage of 22 nA and 171 nA at fast_hot.** pfet_01v8 at L = 0.15 um leaks about 57 nA per um there. Every pfet_01v8 has L of at least 0.5 um, and the whole macro draws 7.6 nA in power-down at fast_hot (pd bench).
- **READY rose twice at fast_hot.** With the real conveyors the envelope overshoots by about 35% after the kick and rings for a few cycles. A one-period filter let READY rise one cycle after the kick, while the amplitude passed through the window, and fall again. The filter capacitor is now 4 pF, so the window must hold for about four periods. The fast_hot wake run then passes (function_ok 1, 8.7 cycles), and the tt wake-up grew from 8.5 to 11.4 cycles.
- **READY rose early on a 1 ms supply ramp at fast_hot.** With the supply detector above, the kick fires at 1.43 V while the supply still rises by 0.2 V every 100 us. The envelope first decays, the hold node moves by about 0.1 V while it is small, and as the supply rises the envelope overshoots to 353 mVpp at 1.60 V. Below the supply range the core is slow: wake runs at fast_hot with the supply held (`signoff sim signoff/iccii_osc.toml wake --corner fast_hot --samples 0 --at vdd=1.45,1.55`) decay to about 94 mVpp after the kick and raise READY about 220 us after release at 1.45 V (function_ok 0: the envelope still drifts at the end), and take 12.7 cycles at 1.55 V (298.7 mVpp, -30.1 dBc). AMP, the error current into 4 MOhm and 4 pF (16 us), lags the envelope, so it swept through READY's window for about 30 us, while the filter (80 nA into 4 pF, to an inverter threshold that falls with VDD) needs about 21 us at 1.63 V. READY rose for 12 us with OUT at 337 to 343 mVpp, fell when AMP left the window's low side, and rose for good 60 us later. This is a slow loop transient on a moving supply, neither a decaying envelope at the end nor a latch. AMP's filter is now 8 us (XCA at 2 pF), and the same ramp raises READY once, at 880.6 us and 1.74 V with 306 mVpp around it (startup bench at fast_hot). The wake runs shorten with it, from 10.4 to 9.1 cycles at tt and from 10.5 to 10.0 at fast_hot, with slow_cold unchanged (`signoff sim signoff/iccii_osc.toml wake --corner tt,slow_cold,fast_hot --samples 0`). A 6 pF capacitor in READY's own filter also gave a single rise, but it cost 3.9 cycles at slow_cold (22.2 of the 25 allowed), so it was not kept.
- **Amplitude target moved with DC offsets.** The first detectors averaged the valleys of OUT and node b against a replica on a VCM tap, so the X offsets and the Z offsets that shift nodes a and b moved the regulated amplitude and READY's window. The detectors now follow the peak and the valley of OUT itself, and the error stage takes their difference, so a DC shift of OUT cancels. The replica followers run at five discharge units, the conduction-weighted current of a follower that conducts only near an extreme. benches/reg_char.sp now reads a target of 300.4, 301.6 and 298.0 mVpp at tt, slow_cold and fast_hot (297.3, 299.8 and 293.6 mVpp before the mismatch sizing below).
- **Overshoot of 31 to 61% after the kick.** The MOS was off at the kick, so the whole excess of about 7% ran for about three cycles before the loop acted. The hold node is now preset so that the MOS takes a fixed share of G2 (24% by design; benches/reg_char.sp reads 21.7%, 23.1% and 20.9% at tt, slow_cold and fast_hot, against 30.1%, 19.9% and 21.2% before the mismatch sizing), from four triode units that a comparator holds at the drop of a res_high_po at the same current. The kick waits about 5 us after BIAS_OK, because a kick fired before the conveyors settled was followed by X3's own step, which started the core near 150% of its final amplitude.
- **Ringing at slow_cold.** With the preset, the envelope still overshot by about 37% at slow_cold and rang for several periods. The peak followers discharge by one 2.5 nA unit, so a follower settles to a smaller amplitude in about nUt/droop periods, which lags the loop by several periods at slow_cold, where the MOS's dG/dVg is also largest (about 400% of G2 per volt, against 259% at tt and 105% at fast_hot). The hold capacitors were halved to 0.63 pF, which doubles the droop. Two other attempts were reverted: 5 MOhm of degeneration in the error stage, and a resistor in series with the MOS.
- **Wake-up away from the best code.** Wake runs forced to a code with WAKE_CODE (`WAKE_CODE=0 signoff sim signoff/iccii_osc.toml wake --corner fast_hot --samples 0`, and code 31 at slow_cold) cover the ends of the bank. On commit 4f67ff7 (the circuits of 30836de), fast_hot at code 0 met every row (9.99 cycles, 301.6 mVpp, -36.5 dBc, 1.3% overshoot), with THD 0.5 dB inside its limit. slow_cold at code 31 settled at 322.7 mVpp and -44.2 dBc but took 55.1 cycles, with 52.0% of overshoot (42.7 cycles and 64.5% on an earlier commit), so the loop is slowest where the MOS's share and dG/dVg are largest. That code is 9 steps above the code that the slow_cold wake run predicts (22), so no row of the sign-off runs there, but a part trimmed high at the cold end would wake in more than the specification's 25 cycles; signoff/pending lists it.
- **Overshoot of 52% with OUT unloaded.** Wake runs at tt with OUT's 2 pF and 1 MOhm removed (commit 4f67ff7, `--at rload=1e12 --at cload=1e-15`) overshoot by 52.4% at their own code 13 and by 48.9% with WAKE_CODE=11, against 3.3% loaded; the 2 pF alone gives 24.5% and the 1 MOhm alone 26.6%, and the nominal load at code 13 gives 4.0%. The waveform of the code-11 run shows a growing envelope, not a ringing loop: 140 mVpp 10 to 20 us after release (250 mVpp loaded at code 13), then growth to 435 mVpp at 40 to 60 us, and the loop brings it to 310 mVpp by 80 us. So the net excess of G2 at the kick is larger without the load, and the preset, which was sized with the nominal load in place, leaves too much of it. The path by which OUT's load damps the kick was not probed, and nothing is fixed yet; signoff/pending lists it under wake_overshoot.
- **H2 of the triode MOS.** The MOS's gate carries about half of node a's swing, which cancels the square-law term of a triode channel. With its n-well on VCM, the body effect is not symmetric, because the node-a end becomes the source whenever node a is above VCM. In a bench of the MOS alone at the slow_cold operating point, its current carried 8.1% of H2 with an exact half-swing gate drive and the well on VCM, and under 0.01% with the well at the midpoint of node a and VCM. R2 is therefore split in two equal halves, and the midpoint biases the MOS's well. In the wake runs, THD at tt went from -42.7 to -52.0 dBc and at fast_hot from -36.9 to -41.3 dBc, while slow_cold went from -34.1 to -32.8 dBc, because a second H2 source there had partly cancelled the first (see iccii, Z mirror headroom).
- **Preset comparator offset.** Its NMOS mirror at W = 0.42 um put 6 mV of offset on one tt sample, which moved the preset share. The mirror devices are now 2/8.
- **Preset comparator rang.** benches/reg_stab.sp (double injection) gives the AMPREF follower 99.5 to 114 degrees, but the preset comparator kept only 7.9 degrees at tt, 36.1 at slow_cold and 2.9 at fast_hot. Its pair drives a high-impedance node whose push-pull output integrated straight onto the 20 pF zero node, so two poles sat inside its 418 kHz crossover at tt, and in the wake runs the hold node cycled between 0.33 and 0.66 V at fast_hot with a period of about 2 us until the kick. The bypass of XRZ during the preset now goes through 40 kOhm, which puts a zero under the crossover, and the output devices are twice as long. reg_stab then gives 54.0, 55.6 and 47.0 degrees at tt, slow_cold and fast_hot (with the AMPREF follower at 114 to 127 degrees), and the wake runs improve with it: 9.8, 18.0 and 10.9 cycles (from 12.8, 18.2 and 18.7) and 5.7%, 28.7% and 0.8% of overshoot (from 0.4%, 34.6% and 23.3%). Series resistors of 10 to 300 kOhm were tried, and a capacitor on the pair's output made it worse, because it moved the crossover below the zero.
- **Preset loop at 41.9 degrees at fast_hot.** Doubling the preset drop to 20 mV doubled the preset loop's gain, and benches/reg_stab.sp gave it 50.2, 53.1 and 41.9 degrees at tt, slow_cold and fast_hot (`signoff sim signoff/iccii_core.toml reg_stab --corner tt,slow_cold,fast_hot --samples 0`). The push-pull output stage (XPD, XPU2) sets most of the gain through its crowbar current, which grows about tenfold from slow_cold to fast_hot, so the crossover ran from 135 kHz to 1.45 MHz. At fast_hot it reached the pole of the hold node's own capacitance behind XRS, and at the low end it sat close to the 200 kHz zero. The output devices are now three times longer (0.42/3 and 0.42/6), which lowers the gain, and XRS is 80 kOhm, which moves the zero to 100 kHz. The same command then gives 58.5, 54.1 and 53.5 degrees (crossovers of 274, 83 and 581 kHz), and the ten tt samples give 55.2 to 59.6 degrees. Two other changes made it worse: half the pair's tail current moved the pair's output pole into the crossover (30.8 degrees at slow_cold), and source degeneration of the pair (0.5 or 1 MOhm a side) left the bench's loop under 20 degrees. The weaker output stage slews the hold node more slowly after release, so benches/reg_char.sp, which reads the preset 4 to 5 us after BIAS_OK, gives 25.8%, 25.9% and 23.2% at tt, slow_cold and fast_hot (from 24.1%, 25.5% and 22.9%); in a scratch run of the same deck at tt the share reaches 24.1% about 11 us after release, 2 to 3 us later than before. The wake run at tt gives 10.0 cycles, 308.6 mVpp, -45.9 dBc and 3.3% of overshoot (`signoff sim signoff/iccii_osc.toml wake --corner tt --samples 0`).
- **No recovery after a pull of OUT.** In a settled tt run at code 11, OUT pulled to VSS through 1 kOhm for 2 us made the valley follower hold the pulled level, the loop drove the hold node to 0.14 V (the MOS near twice G2), the oscillation fell under 1 mVpp within 40 us and READY stayed low to the end of a 300 us run, with AMP reading too much amplitude throughout (scratch deck built like benches/osc_run.py with a bench switch, on commit 3a6e654). Three parts now handle it, all in amp_reg:
  - The MOS's range is bounded. A replica unit of the MOS carries 1 uA from the reference and sets the gate level of about 60% of G2, and a comparator on the zero node feeds 125 nA into the hold node below it, more than the error stage sinks. After the same pull the hold node stops at the bound.
  - The detectors are preset again (XDPA and XDVA beside XDPR and XDVR) once OKLO, the lower window comparator of ready_cmp, now a port, has reported too much amplitude for about three periods.
  - Two comparators skewed by about 50 mV watch node a against VCM, and a timer on each side runs out when node a has not crossed that side's threshold for about two periods. The restart latch then drops the kick, which repeats the wake sequence (reset switches, preset, kick) with the bias on. A latch set by READY masks both from release until READY rises, and the discharge of the kick delay clears it again, so an ordinary kick and the restart's own kick trigger neither.
- **Restart settled half set, then latches flipped in the simulator.** Clearing the timers straight from the restart latch left the latch at 0.4 to 0.55 V with the timer at its inverter's threshold, so the latch now clears only through the mask once the kick delay has discharged. With 50 fF latch nodes and 0.42/4 keepers, the transient step in which the restart latch switched landed the mask latch in its other state (all the cleared nodes rang about zero in that one step), and no kick followed; this happened in two of three tt runs. The latches now carry 0.25 pF and 0.42/15 keepers. Clamping the hold node itself, instead of the zero node, cut the gate drive's negative peaks at slow_cold, where the hold node carries about 60 mV of signal 30 mV above the bound, and that wake run settled near 390 mVpp with READY low.
- **Runs with the recovery in place (commit dc2bbbf, schematic regulator, extracted core).** The wake runs (`signoff sim signoff/iccii_osc.toml wake --corner tt,slow_cold,fast_hot --samples 0`) give 10.0, 18.4 and 9.5 cycles, 307.7, 320.4 and 299.2 mVpp, -45.9, -50.4 and -40.0 dBc and 3.6%, 26.8% and 8.6% of overshoot, with 56.5 uA at tt. The ten tt samples (`--corner tt --samples 10`) all raise READY and give 288.4 to 333.8 mVpp, -48.7 to -46.4 dBc, 9.8 to 24.9 cycles and 0.3 to 18.3% of overshoot. The new devices sit ahead of the rest of amp_reg, so these are a new draw of the regulator's mismatch. In sample 9 the preset left the kicked envelope decaying to about 70 mVpp before the loop let it grow, and READY rose at 24.9 cycles. The power-down current at fast_hot is 4.9 nA (pd bench). The start-up bench at the three corners gives a single READY edge on both supply ramps and at most 0.27 us of start. benches/reg_char.sp reads a preset of 25.9% at tt and at slow_cold, as before the recovery, and the model bench at tt gives a wake-up error of -3.4% and a loop margin of 58.6 degrees. benches/reg_stab.sp gives 58.5, 53.7 and 53.6 degrees (52.8 to 60.2 over the ten tt samples); at slow_cold the bound first sat 25 mV under the preset's gate level, its comparator took part in the preset loop (103 degrees at 56 kHz), and it moved to 1 uA. The disturb bench of the benches' branch, run on these circuits in a scratch copy, gives 12.48 cycles and 2.4% of overshoot after the pull to VSS and 11.52 cycles and 4.0% after the pull to VDD at tt. In a scratch deck at slow_cold and code 22 with the bound at 600 nA, the pull to VSS restarted 46 us after the pull and READY rose about 30 cycles after it, since a wake-up there takes 18 cycles on its own.
- **READY rose and fell every 80 us at fast_hot once settled.** In the fresh-clone CI run of commit c0f4d6a the start-up bench at fast_hot (code 12, VDD 1.98 V after the ramp) counted 8 READY edges after its 10 us ramp and 12 after its 1 ms ramp, with OUT at 275 to 302 mVpp throughout, so the ramp_ready row missed. READY fell about 15 to 35 us after each rise and rose again about 60 us later, the length of a wake sequence, so this was the restart firing in a settled oscillation rather than a slow loop. The restart timers charge from the PTAT reference at about 13 nA at tt, more at fast_hot, and in a rerun of that bench's deck with the timers saved (`ngspice -b` on a copy of its ramp_10us.sp) they reached 0.69 V between node a's crossings, close to their inverters' threshold. That rerun itself kept READY high, as did the same deck run unchanged outside signoff, so the CI run's restart came from a margin of a few tens of mV that the simulator's path decided. A four times larger tail in the crossing comparators left the peaks at 0.62 to 0.66 V. The timer capacitors went from 0.35 to 0.7 pF, which brings the peaks to 0.31 V there, and the deck then raises READY once.
- **The planted preset fault no longer fails function_tt.** With tests/faults/preset_resistor_decimal.patch applied to a copy of commit dc2bbbf, the tt wake run gives function_ok 1, 24.5 cycles, 307.7 mVpp and 39.4% of overshoot (`signoff sim signoff/iccii_osc.toml wake --corner tt --samples 0`). The range bound now stops the faulty preset at about 60% of G2 instead of 1.5 times G2, so the kicked envelope is no longer lost. The slip is planted as before and the design was not changed to catch it; the reset-phase fault still gives function_ok 0.
- **Gate drive off in phase.** The gate divider (0.4 pF from node a, 0.31 pF from OUT, 2 MOhm to the zero node) gives the gate 0.50 of node a at -11.7 degrees at slow_cold, 0.44 at +0.1 degrees at tt and 0.38 at +11.9 degrees at fast_hot, read from the wake runs. The resistor's lead and OUT's ratio to node a both move with corner and code, so no pair of capacitors holds all three. A grounded 1 pF on the hold node with larger coupling capacitors held the phase within 5 degrees and gave -47.3 dBc at tt, but it put a pole near 23 kHz into the amplitude loop, and at slow_cold the envelope then cycled between 294 and 354 mVpp to the end of the run. That change was not kept.

## trim_bank

- **Span too short at the crossings.** The first bank (0.54 to 1.75 of nominal G1) was sized at the three sign-off corners, where the transistors offset the passives. With high passives at 85 C and fast transistors at 1.98 V the best code gave -5.19%, and with low passives at -40 C and slow transistors at 1.62 V code 0 gave -1.14%. In a scratch configuration with nominal passives at 85 C, code 12 gave -12.14% with ss at 1.62 V and -10.42% with ff at 1.98 V, so the transistors' own frequency swing had fallen from 6.5% in the first cut to 1.9% with the new conveyor, and the passives' temperature dominates. The bank now spans 0.59 to 2.02 of nominal G1 (base 0.59, step 0.0461, nominal code 9). The crossings then give code 31 at +0.30% and code 0 at -0.88%.
- **Companions behind the bank.** The companion conductances on node d were scaled with the resized upper branches (XRC4 at 0.1 of the MSB, XRC3 at 0.1 of the next), so that the excess at wake-up moves little with the code.

## Benches and measurements

- **Wrong frequency at fast_hot and slow_cold.** OUT sits at 0 V in power-down and jumps to about 1.37 V at release. The first measurement took its crossing level from the extremes of the whole run, so it counted no crossings at all. The level is now the mean over whole periods of the settled end of the run.
- **A planted fault that crashed instead of failing.** With the reset switches on the wrong phase the core never oscillates, and the wake bench stopped on a measurement error, which signoff does not count as a catch. A run whose oscillation cannot be measured, or that ends with READY low, now prints function_ok = 0 and withholds its other figures, so the function row fails on its value and the amplitude and THD rows fail for want of a figure.
- **Slow runs at fast_hot.** A wake run at fast_hot takes about 8 minutes, against about 1 minute at tt, because the simulator takes three times as many steps there.
- **Block bench failed in every mismatch sample.** benches/iccii_char.sp indexed a fixed range of points after linearize for its distortion figure, and a mismatch sample's time grid gave a different count ("upper limit 14999 should be 7500"). The distortion is now taken over a time mask of whole periods, and the bench runs in every mode.
- **stab bench broken by a new port.** The trim bank gained its companion port on node d, and the three bank instances of benches/stab.sp kept the old port list, so the core's stability row gave no value. The companion port now goes to node d of each position (the Y of X1, the X of X2).
- **Wake and trim benches timed out in CI.** In a fresh-clone CI run of commit 1cdd0d1, with five more ngspice runs of our own sharing the 8 cores, the fast_hot wake run passed the bench's 20-minute time-out and the spec check gave an error. The same happened to one wake and one trim run of `make crossings`. Both benches now have 40 minutes; nothing in the circuits changed.
- **The model bench fitted slow_cold and fast_hot at typical passives.** The first model bench took the conveyors' and the regulator's figures at its corner but kept the model's resistors and capacitors at their typical values, so at slow_cold its frequency came out 20% above the transistors' (119.5 against 99.2 kHz at code 22) and its wake-up and loop margin were those of another circuit. It now measures one R3 and one C2 of the core at its corner, as the trim points bench does, and scales the model's passives by them; at tt the scales are 1.0005 and 1.0000.
- **The model bench stopped at fast_hot.** reg_char arms the regulator 4.95 us before the kick at fast_hot, and the model refuses a negative arming delay. The bench now runs the model's loop from the kick there and says so in a note.

## Mismatch

- **First mismatch run fails.** The ten fixed-seed samples at tt (`signoff sim signoff/iccii_osc.toml wake --corner tt`) predicted codes from 10 to 18. Seven samples settled, at 212.8 to 304.1 mVpp and -46.1 to -31.4 dBc, and three did not settle by the end of the run. This entry first called those three a latch-up, from one scratch rerun that showed node b at 1.645 V and node a at 0.09 V after 20 us. The waveforms of the CI mismatch run tell otherwise. OUT of samples 1 and 8 shows a decaying envelope after the kick, and samples 7 and 10 raise READY and drop it again. The net loop gain fell below one because alpha2*beta2*G3/G2 lost its few percent of excess to the conveyors' mismatch (alpha 0.921 to 1.079 in the block bench). The fix is at the cause: the conveyor's mirrors are sized for matching (see iccii),, and the regulator now presets the MOS at a fixed share of G2 (see amp_reg).
- **First attempt at the amplitude spread.** The detector and replica followers went from W/L = 0.84/1 to 1.68/2 and the error pairs from 0.42/9 to 0.84/18, four times the area at the same W/L, which adds 0.1 pF on node b. The same ten samples then settle at 232.8 to 312.2 mVpp (from 212.8 to 304.1), and the same three still do not settle. The amplitude spread is therefore not set by the detector offsets alone, and the latch-up after the kick is untouched. In the whole sign-off run that followed, THD at fast_hot fell to -35.6 dBc against the -36 dBc limit, so the change was reverted. The amplitude_mismatch and thd_mismatch rows stay open.
- **Second attempt, with the matched conveyor.** With the conveyor of this revision (alpha of 0.989 to 1.005) and the preset at a share of G2, the same ten samples (`signoff sim signoff/iccii_osc.toml wake --corner tt --samples 10`) no longer decay. Before the preset comparator was mended, nine of ten raised READY, sample 2 settled at 367.5 mVpp (above the 345 mVpp limit), and sample 3 settled at 300.8 mVpp with READY low. After the mend, samples 2, 3, 7 and 10 settle (at 367.3, 300.8, 303.5 and 314.3 mVpp) but READY never rises, and the other six meet every row. Those samples had raised READY before only while the ringing envelope swept AMP through the window. The cause is the offset of AMP against AMPREF: AMP is three copies of the hold branch into 4 MOhm, and in benches/reg_char.sp's own ten samples the amplitude at which AMP equals AMPREF (278 to 348 mVpp) strays from the detector's target (282 to 313 mVpp) by -14 to +52 mVpp, against a window of about +/-25 mVpp. Larger tails and mirrors in the error stage (2 to 16 times the area) left both spreads as they were and were reverted.
- **Where the regulator's mismatch comes from.** Per-device Vt shifts in DC and transient runs of amp_reg, scaled by the kit's Pelgrom constants, gave these spreads before the sizing below. The error stage's offset was 15.8 mV (one sigma) of detector reading, about 22 mVpp. Its largest parts were the PMOS tails XPTA/B (7.1 mV, tail mismatch through half the degeneration), the pair XPA/B (7.1 mV), the np and nn load units (6.6 mV), the folding mirrors (6.2 mV), XO1P (5.4 mV) and XO1N (4.0 mV). The detector added 6.4 mV, and AMP's offset against AMPREF was 22 mV, mostly the hold branch against its copies. The window source XWS also gave 34.5 nA instead of 45 nA, because its L of 11 um differs from its reference's 4 um, so READY's window sat at -41.6/+32.5 mV. The preset share's spread (about 7.5 points) comes mostly from the preset comparator's pair, not from the triode MOS, and that pair cannot grow until the preset loop has its zero: a larger pair without it made the loop ring harder, and fast_hot lost its oscillation after the kick.
- **Third attempt: the regulator's own offsets.** Probing single samples of the wake run (with the run folder's spice/.spiceinit, without which the samples draw differently) put the rest of the spread in amp_reg. The detector followers and their replicas went to four times the area (8/4 followers, 0.84/16 discharge and replica units), each pair's two tails now feed one node that splits through two 1 MOhm halves of the degeneration, so that the tails' mismatch no longer reaches the input, and the mirror units on np, nn and nmid are 1.5/20 (PMOS) and 2.5/20 (NMOS). The replica tap moved from 0.353 to 0.350 of VCM to keep the nominal target, and READY's window comparators use 8/8 pairs and 1.68/8 mirrors. With the preset comparator's zero in place, the ten samples of the CI run on commit 57a2b0e all raise READY and give 293.2 to 331.7 mVpp, -48.6 to -43.4 dBc and 0.7 to 24.2% of overshoot, and the three corners keep every row. The first CI run of that commit made READY rise twice on the start-up bench's 1 ms supply ramp at fast_hot, which led to the supply detector of bias_ref (see bias_ref) and to the ramp_ready row (see amp_reg and ready_cmp).
- **Preset held the MOS fully on in one sample.** The supply detector's new devices in bias_ref change the fixed-seed draw of every device after them, so the ten tt samples are a new set. In sample 5 the kicked envelope fell from about 100 mVpp to nothing within three periods, and the untrimmed run found no oscillation. A rerun that saved the preset loop's nodes showed the comparator landing with the hold node at 0.10 V, the triode units dropping 1.7 mV against the 10.15 mV of XRX, so the MOS was fully on at the kick and recovered at only 2 to 3 mV/us. The comparator's input offset in that sample was about 8 mV, against a reference drop of only 10 mV. With the pair at 8/8 the offset fell to about 5 mV and the hold node still touched the rail for 3 us, so most of it comes from the pair. The preset units and XRX now carry 240 nA, which doubles the drop to 20 mV without moving the share. Sample 5 then lands at 0.315 V with no rail. benches/reg_char.sp reads a preset of 24.1%, 25.5% and 22.9% at tt, slow_cold and fast_hot (from 21.7%, 23.1% and 20.9%), and benches/reg_stab.sp gives the preset loop 50.2, 53.1 and 41.9 degrees (from 54.1, 55.6 and 47.0), because its loop gain doubles with the drop. In the CI run of commit 30836de, with the supply detector, the 8 us AMP filter and this preset, the ten tt samples give 276.8 to 329.2 mVpp, -49.6 to -45.5 dBc, 8.6 to 16.8 cycles and 0.3 to 24.1% of overshoot, every one with READY high, and the corners give 9.9, 18.3 and 10.8 cycles at tt, slow_cold and fast_hot.

## Crossings

`make crossings` runs trim and wake at the four crossings of tools/crossings.toml, outside CI. The last run is on commit 4f67ff7, whose circuits are those of commit 30836de (extracted core, schematic regulator with its mismatch sizing, `signoff sim tools/crossings.toml trim wake --corner ss_cold_high_supply,ff_hot_low_supply,ss_cold_low_passives,ff_hot_high_passives --samples 0 -j 3`). In that run the wake at ff, 85 C, high passives and the trim at ff, 85 C, 1.62 V passed the bench's 20-minute time-out, with 13 ngspice runs sharing the 8 cores, and gave no figure; both were run again alone on the same commit (`--corner ff_hot_high_passives` for wake, `--corner ff_hot_low_supply` for trim), and their figures below come from those runs.

| Crossing | Trim code and error | Wake | Rows missed |
|---|---|---|---|
| ss, -40 C, 1.98 V, high passives | 22, +0.38% | 12.7 cycles, 319.2 mVpp, -50.2 dBc, 10.0% overshoot | none |
| ff, 85 C, 1.62 V, low passives | 1, +0.10% | 11.4 cycles, 297.8 mVpp, -28.3 dBc, 11.6% overshoot | thd |
| ss, -40 C, 1.62 V, low passives | 0, +1.38% | 13.1 cycles, 321.7 mVpp, -33.7 dBc, 1.4% overshoot | thd |
| ff, 85 C, 1.98 V, high passives | 31, -0.25% | 11.9 cycles, 293.1 mVpp, -46.7 dBc, 28.7% overshoot | none (overshoot over our 20% aim) |

The regulator's mismatch sizing and preset changes of commit 30836de left the two THD misses as they were on commit a293c42 (-28.3 and -33.5 dBc then), and lowered the overshoot at ff, 85 C, high passives from 37.5% to 28.7%.

- **THD of -28.3 dBc with fast transistors, 85 C and 1.62 V.** Current probes on commit a293c42 put the H2 in Z1 (6.0% of G2's current). At that corner the PTAT bias is highest and the lvt PMOS Vsg lowest, so the X-side split cascodes (64/1) sit 31 mV from triode when X sources current at 0.97 V. Their gate is the shared cascode bias, so the X swing's ceiling is about 1.0 V there. In a bench of one conveyor, lowering the Z mirror's degeneration (the slow_cold fix) raises this case's Z H2 from 1.8% to 3.0% at 1.2 uA of bias. The fix needs a separate, higher gate bias for the split cascodes, and is listed in signoff/pending.
- **THD of -33.5 dBc (-33.7 dBc on commit 4f67ff7) with slow transistors, -40 C and 1.62 V, low passives.** In probes on commit a293c42 the triode MOS makes the H2, 5.1% of G2's current against a share of 21%, so a quarter of its own current, and Z2 adds 4.4%. The low passives also lower the gate divider's 2 MOhm, which moves the gate drive's phase, but the gate was not probed in this case, so the cause is not settled. Listed in signoff/pending.
- **Earlier runs.** With the first bank the crossings missed the frequency rows (see trim_bank). The first cut's wake at fast_hot and 1.62 V met every row (8.4 cycles, 318 mVpp, -37.4 dBc) with the first conveyor.

## Benches and CI time

A CI run is paid for in ngspice run time, and every transient of the wake, trim, disturb and model benches is held to steps of at most 50 ns. That bound, not the circuit, sets their cost: a 720 us wake run takes 14,491 to 14,500 timepoints at each of tt, slow_cold and fast_hot, so a run's cost goes with its length. The threefold step count at fast_hot noted above no longer holds on the present circuits.

We cut the runs where they were longer than their figures need:

- The wake run stops 600 us after release instead of 720 us. That holds the 25 cycles allowed for wake-up, the 32 settled cycles of the amplitude and THD and two cycles of margin at 98 kHz, the lowest frequency of a trimmed part. A run with a fixed code (WAKE_CODE) keeps 720 us, because code 0 at tt runs at 74 kHz.
- A mismatch sample (SIGNOFF_SEED set) runs the wake at code 11, the code that tt predicts, with no untrimmed run of its own. A run with a fixed code skips the untrimmed run too. A tt run whose prediction is not 11 says so in a note. In the CI run of commit 8eee441 samples 1 and 5 predicted code 12, so those two now run one code lower. The ten samples at code 11 (`signoff sim signoff/iccii_osc.toml wake --corner tt --samples 10 -j 2`, commit 01772dc) give 276.8 to 329.1 mVpp and -49.6 to -44.7 dBc, so the mismatch rows stay met. Samples 1 and 5 give 318.7 and 323.4 mVpp, -44.8 and -44.7 dBc, and 9.9 and 16.2 cycles, and the other eight give the wake-up counts and overshoots of that CI run to the digits the datasheet shows.
- The trim search starts at the code that the bank's law predicts from the core's own R3 and C2 at the corner (one short op and ac run), taking the untrimmed frequency at tt to scale as 1/(R3 C2). This replaces the transistor run at code 9. It lands on the pair of codes around 100 kHz at tt and fast_hot, and one code below it at slow_cold (21), from where the search steps up as before.
- The start-up bench runs its 1 ms supply ramp at fast_hot alone, where READY once rose twice (see bias_ref), and runs both ramps with steps of up to 200 ns. The ramps count READY's edges and check the oscillation at the end. With the longer steps READY rose within 0.4 us of its time with 50 ns steps at all three corners, and the amplitude at the end moved by at most 3 mVpp.
- The model bench uses the wake bench's 600 us run.

The short frequency runs (untrimmed and trim steps) stay at 150 us. Cut to 110 us, they moved the trim error at slow_cold by -0.04%, because the wake-up there is still settling at 110 us.

Each figure below is the CPU time of one bench at one corner on one thread (`signoff sim signoff/iccii_osc.toml BENCH --corner CORNER --samples 0 -j 1`), with the extracted conveyors and bias reference and the other blocks as schematics. Before is commit ff445c9, after is commit 01772dc. Up to two such runs and four to six other ngspice runs shared the 8 cores, and the same 150 us run at tt took 45 to 67 s from one run to the next, so differences under about 20% are noise.

| Bench | Runs after the cut | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| wake | 150 us, then 600 us | 291 to 212 s | 231 to 174 s | 262 to 226 s |
| wake, mismatch sample | 600 us | 291 to 124 to 165 s (samples 1 to 10) | | |
| trim | passives, then 2 or 3 runs of 150 us | 173 to 114 s | 165 to 133 s | 170 to 118 s |
| startup | release, 10 us ramp, 1 ms ramp at fast_hot | 452 to 68 s | 470 to 66 s | 428 to 168 s |
| model | as before, its wake run at 600 us | 450 to 423 s | 506 to 472 s | 441 to 420 s |
| disturb (new) | 150 us, then 1.1 ms | 299 s | 278 s (make disturb-slow) | |
| pd, stab | unchanged | 12 s, 118 s | 10 s, 111 s | 10 s, 97 s |
| pd_entry (outside CI) | 350 us at 200 ns steps | 32 s | | |

Every figure of the changed benches stayed within its noise (before, then after):

| Bench and corner | Figures |
|---|---|
| wake, tt | 9.934 and 9.934 cycles, 308.57 and 308.58 mVpp, -45.904 and -45.904 dBc, 56.32 and 56.32 uA, 3.32 and 3.32% overshoot |
| wake, slow_cold | 18.317 and 18.320 cycles, 321.29 and 321.27 mVpp, -50.035 and -50.007 dBc, 39.77 and 39.78 uA, 25.62 and 25.46% |
| wake, fast_hot | 10.837 and 10.837 cycles, 299.72 and 299.80 mVpp, -39.938 and -39.939 dBc, 76.76 and 76.76 uA, 0.95 and 0.92% |
| trim | -0.4450, +0.5027 and +0.7782% at codes 11, 23 and 3, unchanged |
| startup | start_us and ramp_ready_edges unchanged, READY on the ramps within 0.4 us |
| model, tt | wake_error_pct -11.96 and -11.96, loop_pm_deg 58.65 and 58.65 |
| model, slow_cold and fast_hot | wake_error_pct -41.92 and -41.94, -7.99 and -7.99 (no row there), loop_pm_deg 46.41 and 46.41, 67.93 and 67.93 |

From these times the 146 run-minutes of the `.ci/run` of commit 8eee441 (wake 84, start-up 30, trim 13, model 9.6, the rest 9.4) scale to about 87 with the disturb bench added: wake 46, start-up 7, trim 9, model 9, disturb 7 and the rest 9. This is an estimate from single-bench runs, not a CI run, and the whole macro's extraction will add its own slowdown.

Two cuts were tried and not kept. The 50 ns bound on the wake run's steps sets its cost, and at 100 ns the tt wake run took 103 s against 255 s, but its amplitude moved by +0.7 mVpp, its THD by -0.07 dB and the untrimmed frequency by -0.018%, which is more than the noise of those figures. Shorter frequency runs are described above. The model bench spends about 140 s at tt in its three iccii_char runs, most of it in the Z output sweep, and about 60 s in reg_char, whose two runs with OUT's DC level moved give no figure of the model. Those decks were not changed here.

- **No recovery after a pull on OUT.** The disturb bench at tt (`signoff sim signoff/iccii_osc.toml disturb --corner tt --samples 0`, commit 01772dc) pulls OUT to VSS through 1 kOhm for 2 us at 301 us. OUT sits at 0.02 to 0.34 V during the pull, and after its release the oscillation dies within two cycles and stays under 1 mVpp for about 330 us before it grows again near 660 us. READY falls in the pull and does not rise again before the run ends. The pull to VDD at 701 us meets that restart, and the envelope again decays and only grows again near 1000 us, to 708 mVpp. Both pulls print 39.6 cycles, the length of their windows. At slow_cold (`make disturb-slow`) both pulls print 39.5 cycles in the same way. The envelope decays, with the kick already spent and READY low, and grows again only after about 35 cycles, which points to the amplitude loop damping the core on a reading that recovers slowly rather than to a latch. The regulator's nodes were not probed in this run. The fix is in amp_reg (see amp_reg and ready_cmp, No recovery after a pull of OUT), and with it the same bench gives 11.9 and 11.4 cycles at tt (`signoff sim signoff/iccii_osc.toml wake disturb --corner tt --samples 0`, before the CI run of this revision).
- **THD at the low end of the bank.** A wake run at code 0 at tt (`WAKE_CODE=0 signoff sim signoff/iccii_osc.toml wake --corner tt --samples 0`, commit 01772dc) gives -34.1 dBc at 74.0 kHz, against the specification's -36 dBc, with every other figure met (10.4 cycles, 310.0 mVpp). Code 31 at tt gives -46.2 dBc at 133.5 kHz with 48.5% overshoot and 14.9 cycles, code 0 at fast_hot gives -36.5 dBc, and code 31 at slow_cold gives 55.1 cycles and 52.0% overshoot, as listed before. No sign-off row runs at these codes, since tt, fast_hot and slow_cold trim to 11, 3 and 23. The harmonics at code 0 were not split or probed.
- **A power-down current of microamps that was not there.** The first power-down entry bench read the supplies' currents point by point and found 3 to 5 uA from VDD 100 us after PD rose, and 2.9 uA after 2 ms. The current flips sign at every step: the trapezoidal rule rings on the supply's branch once PD has switched, and the ringing hardly decays. Its mean over 2 us is 1.7 nA after 100 us, with 50 ns and with 200 ns steps alike. The bench now reads each current over 2 us, as a meter would. The pd bench averages over 20 us and was not affected. The entry bench at tt (`make pd-entry`, commit 01772dc) gives READY low 12 ns after PD rises and less than 100 nA from VDD and VCM 6.0 us after it.
