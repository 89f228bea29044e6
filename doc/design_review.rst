Design review
=============

The plan was read against the specification by reviewers who had no part in it, and each
fault below was shown with a concrete failing case. A second reading of the plan and the
specification added cases S1 to S4. No limit was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R1
     - The excess of G3 over G2 is used up at slow_cold and its top code by the load's
       damping (12 to 14% of G2), the trim bank's capacitance (2%), simple Z mirrors (13 to
       29%) and alpha2*beta2 (2%), so the core decays.
     - high
     - Cascoded Z outputs, G3 = 1.25 G2, the regulator's triode MOS absorbing the rest, and
       the wake run at each corner's own code.
     - wake at every corner (function, amplitude and thd rows); Z output conductance from
       benches/iccii_char.sp
   * - R2
     - The amplitude loop winds up and rings: the hold node slews 1.4 V before the MOS damps
       anything, two integrators leave no phase margin, and READY rises on the 90% crossing
       of an envelope that then passes 110%.
     - high
     - Series resistor with the hold capacitor, hold node preset to the MOS's conduction edge
       until the kick, READY a filtered 90 to 110% window.
     - function_ok at every corner; overshoot_pct printed by wake; the loop's phase margin
       from the model is not built yet and is listed as pending
   * - R3
     - In power-down R4 still ties OUT to VCM, and the 1 MOhm load draws 0.79 uA from the
       VCM source at fast_hot, unseen by a bench that reads VDD alone.
     - high
     - R4 opened at its VCM end in power-down, and the power-down figure is the sum of the
       VDD and VCM currents.
     - pd at fast_hot (idd_pd row)
   * - R4
     - Switches near 0.85 V stay off at slow_cold (nfet_01v8 threshold near 0.88 V against
       0.77 V of drive), so G1 stays at its base and f is about 65 kHz.
     - high
     - Every switch near VCM is a pfet_01v8_lvt in an n-well tied to VCM.
     - trim and wake at slow_cold
   * - R5
     - During a supply ramp the reference reaches 80% near 1.0 V, before the conveyors and
       reset switches work, so the kick fires on an unknown state.
     - medium
     - BIAS_OK also waits for VDDA, through a divider and a comparator, and for a delay of
       about 2 us.
     - startup after a 10 us and a 1 ms ramp, which also checks oscillation and READY
   * - R6
     - The trim range is short at slow_cold: G1 must reach 1.57 of nominal before conveyor
       lag and parasitics.
     - medium
     - Bank span widened, see S1.
     - trim at every corner, with its best code printed
   * - R7
     - A wake figure counted in whole cycles moves in steps of 33 to 50%, so a 15% model
       agreement cannot hold, and the model misses the reference's start-up time.
     - high
     - wake_cycles from interpolated times (the later of band entry and READY's rise) times
       f, and a kick of about 95%.
     - wake at tt; the model and its model_wake row are not built yet and are pending
   * - R8
     - The CI budget, recomputed at about 48 CPU-minutes, does not fit 30 minutes on two
       cores if the wake run is slower than planned.
     - medium
     - The wake run was timed at tt before sizing, the trim search starts at the predicted
       code, and the planted fault aims at a row that runs at tt alone.
     - CI wall time recorded in the README (6 min 17 s on 8 cores)
   * - S1
     - The bank was sized at the sign-off corners only, where temperature offsets the
       resistor error. High passives at 85 C need G1 = 1.74 and low passives at -40 C need
       less than the base, so the best error there is about 4%.
     - medium
     - The bank spans 0.54 to 1.75 of nominal G1 in steps of 0.039, for a worst step error of
       about 1.8%.
     - ``make crossings`` runs trim with high passives at 85 C (code 30, +0.13%) and low
       passives at -40 C (code 2, -0.28%), outside CI
   * - S2
     - The regulator and the comparator have separate references and input stages, so
       ordinary offsets of +8 mV and -8 mV leave READY low forever on a part that meets
       every amplitude row.
     - high
     - READY's window is taken from the regulator's own error signal, so the offsets are
       common, and the wake bench fails any run, mismatch samples included, that ends with
       READY low.
     - wake in the mismatch runs (amplitude_mismatch, thd_mismatch)
   * - S3
     - The wake run tested a 20 us power-down only. After a long idle the hold node's charge
       is unknown and may damp out the kick.
     - medium
     - The measured wake run starts from the operating point in power-down, which stands for
       a long idle, and the preset is held from release until the kick.
     - wake at every corner; startup runs until READY has risen and settled
   * - S4
     - The regulator's preset ended when PD fell, not at the kick, so during a slow supply
       ramp the gate drifted to the off rail and the core started unregulated.
     - medium
     - amp_reg takes BIAS_OK and holds its preset until the kick.
     - startup with a 1 ms supply ramp
