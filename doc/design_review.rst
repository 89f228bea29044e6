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
     - function_ok at every corner; overshoot_pct printed by wake; the amplitude loop's phase
       margin from the model at the settled point (amplitude_loop_margin, 58.6 degrees at tt
       in the model bench of the sign-off run; ``make records`` on commit 8eee441 gives 46.4
       degrees at slow_cold and 67.9 at fast_hot, recorded in the model notes)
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
     - wake at tt; the model bench's own transistor wake-up against the model's count
       (model_wake, -12.0% at tt in the sign-off run). ``make records`` also runs it at
       slow_cold (-41.9%, the model misses the transistors' ringing there) and fast_hot
       (-8.0%), recorded in the model notes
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

Review of the first cut
-----------------------

The first transistor-level cut was reviewed from a clean clone with an empty HOME, its CI
mismatch waveforms, and scratch runs with corners or harness lines changed. Cases V1 to V9
were found there. No limit was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - V1
     - Ten tt samples of the conveyor gave small-signal alpha of 0.921 to 1.079, Z offset of
       -1.62 to +0.88 uA and X offset of -16 to +28 mV. The Z path was a quarter-size copy
       mirrored four times up through small devices near weak inversion, and the Z source and
       the X sink came from different references.
     - high
     - Mirrors sized from their mismatch: repeated 4/4 units with res_high_po degeneration, a
       turnaround that feeds the Z source from a copy of the sink unit, 20/2 pairs and a 4:1
       output split set by matched resistors. The extracted cell gives alpha of 0.989 to
       1.005. One sample has 106 nA of Z offset and two have more than 5 mV of X offset,
       beyond what we aimed at. The macro's mismatch rows hold with them.
     - ``signoff sim signoff/iccii_osc.toml iccii_char --corner tt --samples 10``
   * - V2
     - Samples 1 and 8 of the CI mismatch run decayed after the kick, samples 7 and 10 raised
       READY and dropped it, and the design notes called this a latch-up.
     - high
     - The conveyors' alpha spread (V1) took the few percent of excess away. The conveyors
       now match, the MOS is preset at a share of G2 (V5), the regulator's detectors, error
       stage and window are sized for their offsets, and the note is corrected. In the CI
       run of commit 30836de all ten samples raise READY, at 276.8 to 329.2 mVpp and
       -49.6 to -45.5 dBc.
     - wake in the tt mismatch run (amplitude_mismatch and thd_mismatch rows, function_ok of
       every sample)
   * - V3
     - The detectors averaged the valleys of OUT and node b against a VCM replica, so the X
       and Z offsets moved the regulated amplitude and READY's window.
     - high
     - Peak minus valley of OUT itself, with the replica followers at the conduction-weighted
       current (T1).
     - reg_char (detector transfer and target at each corner); amplitude_mismatch
   * - V4
     - Two crossings missed a row: ss at -40 C, 1.62 V with low passives gave THD of
       -30.1 dBc and code 0 at -1.14%, and ff at 85 C, 1.98 V with high passives gave code
       31 at -5.19%. The transistors alone moved f by about 6.5%.
     - high
     - The new conveyor brings the transistors' own swing to 1.9%, and the bank spans 0.59 to
       2.02 of nominal G1, sized from the crossings (T5). On commit 4f67ff7 every crossing
       trims to within 2% (worst +1.38%), but two still miss THD (-28.3 dBc at ff, 85 C,
       1.62 V and -33.7 dBc at ss, -40 C, 1.62 V with low passives), which signoff/pending
       lists.
     - ``make crossings`` (trim and wake at the four crossings of tools/crossings.toml),
       recorded in the design notes
   * - V5
     - The envelope overshot 31 to 61% after the kick at the sign-off corners and up to 119%
       in mismatch samples.
     - medium
     - The hold node is preset so that the MOS takes a fixed share of G2 at the kick, the
       kick waits until the conveyors settle, and the preset comparator's loop is stable
       (V7). In the CI run of commit 30836de tt and fast_hot overshoot by 3.3% and 0.9%,
       but slow_cold (25.6%) and one of the ten mismatch samples (24.1%) stay above the 20%
       we aimed at, as do the ff, 85 C, high-passives crossing (28.7%) and an unloaded OUT at
       tt (52.4%) on commit 4f67ff7, which is listed in signoff/pending.
     - overshoot_pct printed by wake at every corner and mismatch sample
   * - V6
     - With VCM fed through 10 kOhm, the tt wake run decayed to no oscillation, because the
       signal currents of R2, R3, R4, the bank and the MOS all return through VCM.
     - medium
     - The largest source impedance that holds every row is stated in the README's pin table:
       3 kOhm, where every row is met (12.5 cycles on commit 4f67ff7), while at 10 kOhm READY
       never rises.
     - wake at tt with ``--at rvcm=3000,10000`` beside the sign-off run's 1 kOhm, recorded
       in the README and the datasheet's Application notes
   * - V7
     - benches/stab.sp took the loop gain from the closed-loop gain, assuming matched pairs,
       and reported 75.7 degrees while a 20 mV step at fast_hot overshot 7.6%.
     - medium
     - The X pair senses X on its own pin (XS), so that the loop is broken there by double
       injection, and every position also takes a 20 mV step with a ringing check. The
       regulator's AMPREF follower and preset comparator have a double-injection bench of
       their own, which found the preset comparator at 2.9 degrees at fast_hot. A 40 kOhm
       zero on its integrator brings it to 47.0 degrees.
     - stab at every corner (stability row) in both configurations; reg_stab
   * - V8
     - benches/iccii_char.sp failed in every mismatch sample, because its distortion section
       indexed a fixed range of points after linearize.
     - low
     - Distortion over a time mask of whole periods.
     - iccii_char in the mismatch run of V1
   * - V9
     - OUT is X3, so the load adds to G4 (open load at tt gave 93.5 against 97.6 kHz
       untrimmed), and the amplitude follows VCM.
     - low
     - Both are stated in the README and the datasheet with figures: on commit 4f67ff7 the
       open load gives 91.16 against 95.40 kHz untrimmed, and VCM at 0.80 and 0.90 V gives
       288.9 and 328.0 mVpp. The open load also overshoots by 52.4% after the kick, which
       signoff/pending lists.
     - wake at tt with ``--at rload=1e12 --at cload=1e-15``, each half of the load alone
       with WAKE_CODE=11, and ``--at vcm=0.80,0.90``

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - T1
     - The signal followers conduct only near each extreme and the replicas at DC, so their
       drops differ by 55 to 60 mV a side, and the loop would settle at 400 to 456 mVpp.
     - high
     - Each replica follower runs at five discharge units, the conduction-weighted current.
     - reg_char prints the detector's transfer at 250, 300 and 350 mVpp; amplitude at every
       corner, amplitude_mismatch
   * - T2
     - One preset cannot leave wake-up gain at both extremes: the load's damping moves from 6%
       at code 0 to 14% at the top code.
     - high
     - Companion conductances on node d switched by T4 and T3, and the preset set from a
       replica fed by the reference during the BIAS_OK delay. After a supply ramp with PD low,
       BIAS_OK waits for the bias reference's supply detector, which trips at 1.37 to 1.44 V.
     - wake at every corner with overshoot printed; wake at fast_hot and code 0 and at
       slow_cold and code 31 (``WAKE_CODE``), recorded in the design notes; startup's 1 ms
       supply ramp (ramp_ready row, met at every corner in the CI run of commit 30836de); the
       model's wake-up at every code and corner (``make records``), which puts the envelope at
       the kick from -41% a cycle at code 0 to +15% at code 31 at tt and the overshoot above
       20% from about code 24 at tt and code 16 at fast_hot, recorded in the model notes
   * - T3
     - Matching-sized output devices slow the follower, and each follower's lag adds about
       G2*phi of excess.
     - high
     - Output device and Z copy degenerated by matched resistors, so the devices stay small.
     - iccii_char prints the lag at 100 kHz; stab at every corner; the model takes each
       conveyor's lag from the model bench and puts its excess and its drop of f in the
       model's budget (13.7% of G2 and 4% of f at tt)
   * - T4
     - A unit-for-unit Z copy and a 1:1 turnaround would bring the supply to about 79 uA at tt.
     - medium
     - The copy is kept at a quarter and the turnaround repeats units at a scaled current.
     - idd_active at tt
   * - T5
     - A bank sized at the three sign-off corners repeats the first cut's miss at the
       crossings.
     - medium
     - Bank sized from the crossings, with the transistors' own swing held near 2%.
     - ``make crossings``, recorded in the design notes

The oscillator's model (iccii_osc/model.py, described in the model notes) now stands in the
covering runs of four findings: R2's amplitude-loop margin, R7's wake-up count against the
transistors, T2's wake-up gain over the trim codes and T3's follower lag, each as its row says.

Review of the macro as signed off, and of the revision after the drawn core
---------------------------------------------------------------------------

The signed-off macro was run where the sign-off runs do not go: both ends of the trim bank, the
four crossings, a disturbance on OUT, the regulator's own loops and a clean clone with a bare
Python. Cases W1 to W10 were found there, and X1 to X5 in a reading of the plan's revision by a
reviewer with no part in it. No limit was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - W1
     - THD falls with the trim code and the passives: -34.07 dBc at tt and code 0 against
       -46.17 at code 31, H2 first, and the two low-passive crossings at -28.3 and -33.7 dBc.
     - high
     - The conveyor's split cascodes get a PTAT gate bias of their own (W5), which brings the
       ff, 85 C, 1.62 V crossing to -44.5 dBc. The triode MOS's gate drive from AMID and the
       narrower MOS (X4, X5) are not built, so code 0 at tt and the ss, -40 C, 1.62 V crossing
       stay in signoff/pending (code0_tt_thd, crossing_ss_cold_low_passives).
     - ``make crossings`` and ``make code-ends``, recorded in the design notes; ``make
       thd-codes`` draws THD against the code at tt
   * - W2
     - A 2 us pull of OUT to VSS through 1 kOhm kills the oscillation for about 300 us, the
       envelope then regrows to 760 mVpp and READY stays low.
     - high
     - The MOS's range is bounded at about 60% of G2, the detectors are re-armed after about
       three periods above READY's window, and the wake sequence is restarted when node a
       stops crossing VCM for about two periods, both masked until READY first rises (X1).
     - disturb at tt in CI (the project's disturb_recovery row, at most 25 cycles);
       ``make disturb-slow`` at slow_cold, recorded in the design notes
   * - W3
     - The overshoot follows the code: 48.5% at tt and code 31, 52% and 55.1 cycles at
       slow_cold and code 31, against a fixed preset share of 24%.
     - medium
     - Not fixed. It needs the settled share narrowed (X2), which is not built; the cases stay
       in signoff/pending (wake_overshoot, wake_slow_cold_code31, settled_share).
     - overshoot_pct printed by wake at every corner and sample, ``make code-ends``
   * - W4
     - The preset comparator's loop keeps 41.9 degrees at fast_hot, and no row reads it; the
       conveyor's inner loop (13.6 degrees at tt) is printed by no bench.
     - medium
     - The preset loop's output stage has less gain and its zero resistor is 80 kOhm, for
       58.5, 53.7 and 53.6 degrees at tt, slow_cold and fast_hot. The conveyor's inner loop is
       printed by stab as inner_pm_deg, at 21.8 to 25.5 degrees, and is not yet in the
       stability row (signoff/pending: iccii_inner_loop, stab_every_loop).
     - reg_stab at every corner (reg_stability row in signoff/iccii_core.toml); stab's
       inner_pm_deg at every corner
   * - W5
     - At ff, 85 C, 1.62 V the X-side split cascodes on the shared cascode gate sit about
       30 mV from triode with X near 1 V, and Z1 carries 6% of H2.
     - medium
     - A PTAT gate bias of their own, from a copy of the turnaround current into res_high_po,
       leaves the output device 102 to 424 mV of VSD with X at 1.1 V and 3.9 uA sourced over
       the corners and crossings.
     - iccii_char prints room_out_mv, room_split_mv and room_copy_mv; wake at the ff, 85 C,
       1.62 V crossing
   * - W6
     - One ``.ci/run`` costs about 146 run-minutes and took 57.7 minutes on 8 cores, so a
       2-core machine or the whole extraction would pass CI's limit.
     - medium
     - The wake run stops 600 us after release, mismatch samples run at the typical code with
       no untrimmed run, the trim search starts from the passives, and the 1 ms supply ramp
       runs at fast_hot alone with 200 ns steps.
     - run-minutes and wall time of ``.ci/run``, recorded in the README
   * - W7
     - Entering power-down is not simulated, though its times are figures that users need.
     - low
     - A power-down entry bench raises PD in a settled run and prints the time to READY low
       and to 100 nA from VDD and VCM together.
     - ``make pd-entry``, recorded in the datasheet
   * - W8
     - The README and the datasheet say that signoff does not read signoff/pending.
     - low
     - Both now say that signoff reads the rows keyed NAME:CHECK, and that the keys without a
       colon are the project's own.
     - none needed
   * - W9
     - In a clean clone with a bare Python, ``make wake-plot`` stops at ``import matplotlib``.
     - medium
     - requirements.txt pins the packages that CI tested, and ``make python-packages``, which
       every Python target and ``.ci/run`` call, installs them where one is missing.
     - ``make wake-plot`` in a clean clone with a bare venv, recorded in the design notes
   * - W10
     - VCM from 100 kOhm with 1 nF, or a slow part's 27 C, 1.8 V code held at -40 C, 1.62 V,
       fails amplitude or wake-up.
     - medium
     - Documents: 3 kOhm from DC; trim at the operating supply and temperature.
     - none needed
   * - X1
     - A re-wake trigger on "amplitude below the window" fires only after the valley
       follower's droop (26 to 50 cycles) and after every ordinary kick.
     - high
     - Detectors re-armed after about three periods above the window, the wake sequence
       restarted when node a stops crossing VCM for about two periods, both masked until
       READY first rises. The restart watches node a rather than OUT's mean, because node a
       settles on VCM through R2 and needs no filter.
     - disturb at tt in CI, ``make disturb-slow``; wake at every corner and sample (no false
       restart)
   * - X2
     - The companions on node d add to the lag instead of cancelling it, so the planned cures
       cannot bring the settled share into 5 to 12%.
     - high
     - Not built yet: the companions, the lead on R4, X1's own compensation and the model's
       sweep of the share stay in signoff/pending (settled_share).
     - none yet
   * - X3
     - The CI budget is already spent before the new benches and the whole extraction.
     - medium
     - As W6, with each cut measured against the old figures at the three corners.
     - run-minutes and wall time of ``.ci/run``, recorded in the README
   * - X4
     - At a 5 to 12% share the present MOS runs near threshold, where its large-signal
       conductance is 1.25 to 1.76 times the small-signal value that the preset matches.
     - medium
     - Not built, since the share was not narrowed (X2). The MOS's bound already comes from a
       replica of its unit.
     - none yet (signoff/pending: settled_share)
   * - X5
     - A level shift from AMID draws 0.45 to 0.6 uA from R2's midpoint and moves the kick by
       about 13%.
     - medium
     - Not built (W1). The matched return source is part of the plan for it.
     - none yet (signoff/pending: code0_tt_thd)
