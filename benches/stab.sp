iccii follower loop stability with the three conveyor loads
.include cells/iccii.spice
.include cells/bias_ref.spice

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vpd pd_source 0 0
rpd pd_source pd 1k
xbias vdd vdda 0 pd pdb ibias_a ibias_b ibias_c ibias_next ibias_spare bias_ok bias_ref
xspare ibias_spare ibias_spare 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The Y and X pairs are matched, so the loop gain follows from the closed-loop gain T as T/(1-T).
* Each conveyor has its own VCM feed, so that one loop's signal does not reach another through VCM.

* LOAD A, THE NEXT CONVEYOR'S Y AND 63.7 KOHM
vcm_a vcm_source_a 0 {vcm}
rvcm_a vcm_source_a vcm_a 1k
vy_a y_source_a 0 dc {vcm} ac 1
ry_a y_source_a y_a 1k
vz_a z_a 0 {vcm}
xconveyor_a vdd vdda 0 vcm_a y_a x_a z_a ibias_a pd pdb iccii
rload_a x_a vcm_a 63.7k
vz_next z_next 0 {vcm}
xnext vdd vdda 0 vcm_a x_a x_next z_next ibias_next pd pdb iccii
rload_next x_next vcm_a 63.7k

* LOAD B, TRIM BANK AT ITS LOWEST RESISTANCE
vcm_b vcm_source_b 0 {vcm}
rvcm_b vcm_source_b vcm_b 1k
vy_b y_source_b 0 dc {vcm} ac 1
ry_b y_source_b y_b 1k
vz_b z_b 0 {vcm}
xconveyor_b vdd vdda 0 vcm_b y_b x_b z_b ibias_b pd pdb iccii
rload_b x_b vcm_b 57k
cload_b x_b vcm_b 1p

* LOAD C, R4 AND THE OUTPUT LOAD
vcm_c vcm_source_c 0 {vcm}
rvcm_c vcm_source_c vcm_c 1k
vy_c y_source_c 0 dc {vcm} ac 1
ry_c y_source_c y_c 1k
vz_c z_c 0 {vcm}
xconveyor_c vdd vdda 0 vcm_c y_c x_c z_c ibias_c pd pdb iccii
rload_c x_c vcm_c 86.6k
cout x_c 0 2p
rout x_c 0 1meg

.control
set num_threads=1
ac dec 40 1k 1g
foreach load a b c
  let t = -(v(x_$load) - v(vcm_$load))/(v(y_$load) - v(vcm_$load))
  let loop_gain = t/(1 - t)
  let loop_db = db(loop_gain)
  let loop_phase = 180/pi*cph(loop_gain)
  * A failed meas keeps the last loop's value, so start each loop from values that fail the limit.
  let ugf = 0
  let phase_at_ugf = -1000
  meas ac ugf when loop_db=0
  meas ac phase_at_ugf find loop_phase at=ugf
  let pm_deg = 180 + phase_at_ugf
  let ugf_mhz = ugf/1e6
  echo load $load
  print pm_deg ugf_mhz
end
.endc
.end
