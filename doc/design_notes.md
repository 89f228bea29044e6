# Design notes

Each entry is a failure met while designing, with its cause and its fix. Figures are from schematic runs at the corner named.

## bias_ref

- **Header on in power-down.** The first buffer chain gave the header gate the inverse of PD, so the header conducted in PD and 169 uA flowed into the VDDA pull-down at tt. The chain was reordered so that PD reaches the header gate through two inversions.
- **Model check failure at ss.** A pfet_01v8 of W = 0.42 um and L = 20 um stopped ngspice at ss with "Pclm is not positive". The start-up pull-up is now two devices of L = 8 um in series.
- **Header leakage.** The 40 um header at L = 0.15 um leaked 1.7 uA at fast_hot. At L = 0.5 um it leaks 15 pA for each 20 um device, and two such devices drop 18 mV at 60 uA at slow_cold.
- **Logic leakage.** Minimum-length inverters leaked about 100 nA in PD at fast_hot. Every logic device of the macro now has L = 0.5 um, which brings bias_ref to 0.3 nA there.
- **Supply detector threshold.** The first divider tripped at 1.61 V at slow_cold, with no margin below the 1.62 V supply. The tap ratio was raised, and the detector now trips at 1.26 V (tt) and 1.51 V (slow_cold). At fast_hot it trips at 0.89 V, as soon as the reference itself runs, because the comparator's pull-up is a copy of the reference current. This is low, and the start-up bench's 1 ms ramp shows whether the core still comes up after a kick at that supply.

## iccii

- **Z offset of 3 uA.** The lvt PMOS current depended strongly on width and drain voltage at L = 0.5 um. The cell now repeats identical units, with L = 1 um for the bottom devices, L = 2 um cascodes and a larger cascode drop.
- **beta of 0.94.** An L = 0.5 um PMOS mirror load gave the first stage a gain of about 3. A cascoded mirror load raised the loop gain to about 140, and beta is now 0.986 at tt.
- **HD2 of -39 dBc.** The two pairs see opposite common modes, so with their bodies on VSS the body effects no longer cancel. The bodies now sit on the midpoint of each degeneration resistor, which needs a deep n-well around each pair in the layout.
- **beta of 0.93 and 12 mV of X offset at fast_hot.** The output device's Vsg of about 0.25 V pushed the load cascode into triode. The output devices have L = 1 um, the load cascodes get their own bias from a resistor tap, and the PMOS cascode drop is 0.25 V.
- **37 degrees of margin with the output load.** Miller compensation with a nulling resistor could not hold 45 degrees at every corner. The 290 fF capacitor now returns to the load cascode's source, which gives 54.9 degrees at fast_hot (benches/stab.sp).
- **Power-down leakage.** Pulling the mirror-load and output gates to VDD in power-down leaked 5.8 nA at fast_hot. Those pull-ups were removed. X and Z stay isolated because every cascode gate that faces them goes to VDD.
- **Tail headroom at slow_cold.** With Y at 0.63 V the tail sources keep 171 mV, about 2.7 times their saturation voltage, and the follower still reaches the full 0.63 to 1.07 V span (benches/iccii_char.sp at slow_cold). No change was needed.
- **Z output conductance.** benches/iccii_char.sp gives 0.038 uS at tt, 0.036 uS at slow_cold and 0.047 uS at fast_hot, the worst of Z at 0.63, 0.85 and 1.07 V, so each Z output takes about 0.3% of G2.
- **Still open.** The follower's phase lag at 100 kHz is 1.85 degrees at slow_cold against the 1.5 degrees we aimed at, beta is 0.978 at fast_hot, and the cell's own distortion is -43 to -45 dBc.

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
- **Still open.** The regulator reacts about three cycles after the kick, so the envelope overshoots by 38 to 53% before it settles. The net excess it has to catch, estimated from the envelope's growth right after the kick, is 7.1% of G2 at tt and 5.5% at slow_cold.

## Benches and measurements

- **Wrong frequency at fast_hot and slow_cold.** OUT sits at 0 V in power-down and jumps to about 1.37 V at release. The first measurement took its crossing level from the extremes of the whole run, so it counted no crossings at all. The level is now the mean over whole periods of the settled end of the run.
- **A planted fault that crashed instead of failing.** With the reset switches on the wrong phase the core never oscillates, and the wake bench stopped on a measurement error, which signoff does not count as a catch. A run whose oscillation cannot be measured, or that ends with READY low, now prints function_ok = 0 and withholds its other figures, so the function row fails on its value and the amplitude and THD rows fail for want of a figure.
- **Slow runs at fast_hot.** A wake run at fast_hot takes about 8 minutes, against about 1 minute at tt, because the simulator takes three times as many steps there.

## Mismatch

- **First mismatch run fails.** The ten fixed-seed samples at tt (`signoff sim signoff/iccii_osc.toml wake --corner tt`) predict codes from 10 to 18. Seven samples settle, at 212.8 to 304.1 mVpp and -46.1 to -31.4 dBc, and three do not settle by the end of the run. Rerunning the first of those three with the inner nodes saved showed node b at 1.645 V and node a at 0.09 V after 20 us. The envelope grew so fast after the kick that the conveyors saturated before the regulator's hold node left the conduction edge, and the core latched. The nominal net excess is only about 7% of G2, so the few percent of beta and alpha spread between the conveyors' pairs and mirrors moves it by a similar amount. The spread of the settled amplitude points at the regulator's detector followers and their replica, whose offsets move the target. Neither is fixed yet. The next steps are larger detector and replica devices, more area in the conveyors' tails and Z mirrors, and a preset that leaves the MOS absorbing part of the excess at the kick, so that the loop does not start three cycles behind the envelope.
- **First attempt at the amplitude spread.** The detector and replica followers went from W/L = 0.84/1 to 1.68/2 and the error pairs from 0.42/9 to 0.84/18, four times the area at the same W/L, which adds 0.1 pF on node b. The same ten samples then settle at 232.8 to 312.2 mVpp (from 212.8 to 304.1), and the same three still do not settle. The amplitude spread is therefore not set by the detector offsets alone, and the latch-up after the kick is untouched. In the whole sign-off run that followed, THD at fast_hot fell to -35.6 dBc against the -36 dBc limit, so the change was reverted. The amplitude_mismatch and thd_mismatch rows stay open.

## Crossings

`make crossings` was run once outside CI. Trim with slow transistors and high passives at 85 C finds code 30 and +0.13%, and with fast transistors and low passives at -40 C it finds code 2 and -0.28%, so the widened bank covers both passive extremes at the other temperature. The wake bench at fast_hot with VDD at 1.62 V meets every row (8.4 cycles, 318 mVpp, -37.4 dBc). Slow transistors with low passives and fast transistors with high passives were not run for the whole macro, because the corner's passives cannot be changed from the command line.
