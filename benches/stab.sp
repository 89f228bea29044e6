iccii follower and inner loop gains by double injection, with the load of each conveyor position
.include cells/iccii.spice
.include cells/bias_ref.spice
.include cells/trim_bank.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vpd pd_source 0 0
rpd pd_source pd 1k
xbias vdd vdda 0 pd pdb ibias_x1 ibias_x2 ibias_x3 ibias_x1_top ibias_next bias_ok bias_ref

* TRIM CODES
vcode_low code_low_source 0 0
rcode_low code_low_source code_low 1k
vcode_high code_high_source 0 {vdd}
rcode_high code_high_source code_high 1k

* Each position has its own VCM feeds, so that one loop's signal does not reach another through VCM.
* The load returns to VCM through a feed of its own. On a shared 1 kOhm feed, X reaches both pairs'
* reference gates through R4 and VCM, a positive loop of about 2% that is harmless closed but near unity
* gain once the X pair gate is opened, which makes the opened loop unstable and its phase margin unreadable.
* The probe source sits between X and the X pair gate (XS), and the current probe feeds X.
* The inner loop's probe sits between X and the compensation capacitor (XC), and breaks the
* Ahuja-style loop through the load cascode's source. The follower loop is opened for it at XS by
* a choke and a capacitor (lopen, copen) that keep XS at X's DC, since with the capacitor broken
* the closed follower loop is unstable and the inner loop's margin could not be read.
* Every Y steps by 20 mV at 10 us for the transient check.

* X1, TRIM BANK AT CODE 0
* The bank's companions sit on node d, the Y of X1 and the X of X2, as in the macro.
vcm_x1 vcm_source_x1 0 {vcm}
rvcm_x1 vcm_source_x1 vcm_x1 1k
rvcm_load_x1 vcm_source_x1 vcm_load_x1 1k
vy_x1 y_source_x1 0 dc {vcm} pwl(0 {vcm} 10u {vcm} 10.005u {vcm + 0.02})
ry_x1 y_source_x1 y_x1 1k
vz_x1 z_x1 0 {vcm}
xconveyor_x1 vdd vdda 0 vcm_x1 y_x1 x_x1 xs_x1 xc_x1 z_x1 ibias_x1 pd pdb iccii
vprobe_x1 xs_open_x1 x_x1 dc 0 ac 0
lopen_x1 xs_open_x1 xs_x1 1p
copen_x1 xs_x1 0 1a
vinner_x1 xc_x1 x_x1 dc 0 ac 0
iprobe_x1 0 x_x1 dc 0 ac 0
xbank_x1 vcm_load_x1 x_x1 code_low code_low code_low code_low code_low vdd 0 y_x1 trim_bank
cwire_x1 x_x1 0 30f

* X1, TRIM BANK AT CODE 31
vcm_x1_top vcm_source_x1_top 0 {vcm}
rvcm_x1_top vcm_source_x1_top vcm_x1_top 1k
rvcm_load_x1_top vcm_source_x1_top vcm_load_x1_top 1k
vy_x1_top y_source_x1_top 0 dc {vcm} pwl(0 {vcm} 10u {vcm} 10.005u {vcm + 0.02})
ry_x1_top y_source_x1_top y_x1_top 1k
vz_x1_top z_x1_top 0 {vcm}
xconveyor_x1_top vdd vdda 0 vcm_x1_top y_x1_top x_x1_top xs_x1_top xc_x1_top z_x1_top ibias_x1_top pd pdb iccii
vprobe_x1_top xs_open_x1_top x_x1_top dc 0 ac 0
lopen_x1_top xs_open_x1_top xs_x1_top 1p
copen_x1_top xs_x1_top 0 1a
vinner_x1_top xc_x1_top x_x1_top dc 0 ac 0
iprobe_x1_top 0 x_x1_top dc 0 ac 0
xbank_x1_top vcm_load_x1_top x_x1_top code_high code_high code_high code_high code_high vdd 0 y_x1_top trim_bank
cwire_x1_top x_x1_top 0 30f

* X2, R3 AND THE Y INPUT OF X1
vcm_x2 vcm_source_x2 0 {vcm}
rvcm_x2 vcm_source_x2 vcm_x2 1k
rvcm_load_x2 vcm_source_x2 vcm_load_x2 1k
vy_x2 y_source_x2 0 dc {vcm} pwl(0 {vcm} 10u {vcm} 10.005u {vcm + 0.02})
ry_x2 y_source_x2 y_x2 1k
vz_x2 z_x2 0 {vcm}
xconveyor_x2 vdd vdda 0 vcm_x2 y_x2 x_x2 xs_x2 xc_x2 z_x2 ibias_x2 pd pdb iccii
vprobe_x2 xs_open_x2 x_x2 dc 0 ac 0
lopen_x2 xs_open_x2 xs_x2 1p
copen_x2 xs_x2 0 1a
vinner_x2 xc_x2 x_x2 dc 0 ac 0
iprobe_x2 0 x_x2 dc 0 ac 0
xr3 x_x2 vcm_load_x2 0 sky130_fd_pr__res_high_po w=0.35 l=63.07
cwire_x2 x_x2 0 20f
vz_next z_next 0 {vcm}
xnext vdd vdda 0 vcm_x2 x_x2 x_next x_next x_next z_next ibias_next pd pdb iccii
xbank_next vcm_load_x2 x_next code_low code_low code_low code_low code_low vdd 0 x_x2 trim_bank

* X3, R4 AND THE OUTPUT PIN
vcm_x3 vcm_source_x3 0 {vcm}
rvcm_x3 vcm_source_x3 vcm_x3 1k
rvcm_load_x3 vcm_source_x3 vcm_load_x3 1k
vy_x3 y_source_x3 0 dc {vcm} pwl(0 {vcm} 10u {vcm} 10.005u {vcm + 0.02})
ry_x3 y_source_x3 y_x3 1k
vz_x3 z_x3 0 {vcm}
xconveyor_x3 vdd vdda 0 vcm_x3 y_x3 x_x3 xs_x3 xc_x3 z_x3 ibias_x3 pd pdb iccii
vprobe_x3 xs_open_x3 x_x3 dc 0 ac 0
lopen_x3 xs_open_x3 xs_x3 1p
copen_x3 xs_x3 0 1a
vinner_x3 xc_x3 x_x3 dc 0 ac 0
iprobe_x3 0 x_x3 dc 0 ac 0
xr4 x_x3 vcm_load_x3 0 sky130_fd_pr__res_high_po w=0.35 l=86.06
cpin x_x3 0 2p
rpin x_x3 0 1meg
cwire_x3 x_x3 0 30f

.control
set num_threads=1

* LOOP GAIN
* Middlebrook's double injection: a voltage run and a current run at the same break.
* Tv and Ti each assume an ideal side of the break, and their combination removes that assumption.
* Every unity crossing counts, because a peak of the loop gain above unity beyond the main crossing
* marks a second loop near oscillation. A phase above zero at a crossing is wrapped by 360 deg.
let pm_deg = 1000
let inner_pm_deg = 1000
foreach position x1 x1_top x2 x3
foreach loop probe inner
  strcmp other_loop $loop probe
  if $other_loop ne 0
    alter lopen_$position = 1e6
    alter copen_$position = 1
  end
  alter v{$loop}_$position acmag=1
  alter iprobe_$position acmag=0
  ac dec 40 1k 1g
  set voltage_run = $curplot
  let vx = v(x_$position)
  alter v{$loop}_$position acmag=0
  alter iprobe_$position acmag=1
  ac dec 40 1k 1g
  set current_run = $curplot
  alter iprobe_$position acmag=0
  alter lopen_$position = 1p
  alter copen_$position = 1a
  let iforward = -i(v{$loop}_$position)
  let tv = -{$voltage_run}.vx/({$voltage_run}.vx + 1)
  let ti = (1 - iforward)/iforward
  let loop_gain = (tv*ti - 1)/(tv + ti + 2)
  let loop_mag = mag(loop_gain)
  let loop_phase = 180/pi*cph(loop_gain)
  let f = real(frequency)

  * unity crossings
  let last = length(loop_mag) - 1
  let before_last = last - 1
  let mag_low = loop_mag[0,$&before_last]
  let mag_high = loop_mag[1,$&last]
  let phase_low = loop_phase[0,$&before_last]
  let phase_high = loop_phase[1,$&last]
  let crossing = (mag_low ge 1) ne (mag_high ge 1)
  let share = (1 - mag_low)/(mag_high - mag_low + (crossing eq 0))
  let phase_cross = phase_low + share*(phase_high - phase_low)
  let margin = 180 + phase_cross - 360*(phase_cross gt 0)

  * A rising crossing (the inner loop's, near +90 deg, where the capacitor's zero lifts the gain) counts
  * by its distance from -180 deg.
  let rising = (mag_high gt mag_low)
  let phase_wrapped = phase_cross - 360*(phase_cross gt 180) + 360*(phase_cross le -180)
  let margin = (1 - rising)*margin + rising*(180 - abs(phase_wrapped))
  let score = crossing*margin + (1 - crossing)*1000
  let pm_now = vecmin(score)
  let ugf_mhz = vecmax(f[0,$&before_last]*(score le pm_now))/1e6
  let crossings = mean(crossing)*length(crossing)
  let dc_db = 20*log10(loop_mag[0])

  setplot const
  if $other_loop eq 0
    let pm_$position = {$current_run}.pm_now
    let ugf_mhz_$position = {$current_run}.ugf_mhz
    let crossings_$position = {$current_run}.crossings
    let dc_db_$position = {$current_run}.dc_db
    print pm_$position ugf_mhz_$position crossings_$position dc_db_$position
    if pm_$position lt pm_deg
      let pm_deg = pm_$position
    end
  else
    let inner_pm_$position = {$current_run}.pm_now
    let inner_ugf_mhz_$position = {$current_run}.ugf_mhz
    let inner_crossings_$position = {$current_run}.crossings
    let inner_dc_db_$position = {$current_run}.dc_db
    print inner_pm_$position inner_ugf_mhz_$position inner_crossings_$position inner_dc_db_$position
    if inner_pm_$position lt inner_pm_deg
      let inner_pm_deg = inner_pm_$position
    end
  end
end
end
print inner_pm_deg

* STEP AT EVERY POSITION
* The overshoot gives a margin through the second-order relations. Ringing left in the last 8 us
* gives one from its growth per cycle, so that sustained ringing reads near 0 deg and growing
* ringing below it. Ringing before the step has no stimulus but the loop itself and reads 0 deg.
tran 2n 30u 0 10n
set step_run = $curplot
foreach position x1 x1_top x2 x3
  setplot $step_run
  meas tran x_before avg v(x_$position) from=8u to=10u
  meas tran quiet_low min v(x_$position) from=4u to=10u
  meas tran quiet_high max v(x_$position) from=4u to=10u
  meas tran x_after avg v(x_$position) from=26u to=30u
  meas tran x_low min v(x_$position) from=10u to=30u
  meas tran x_high max v(x_$position) from=10u to=30u
  meas tran early_low min v(x_$position) from=22u to=26u
  meas tran early_high max v(x_$position) from=22u to=26u
  meas tran late_low min v(x_$position) from=26u to=30u
  meas tran late_high max v(x_$position) from=26u to=30u

  * overshoot
  let step = x_after - x_before
  let beyond = (step lt 0)*(x_after - x_low) + (step gt 0)*(x_high - x_after)
  let overshoot = beyond/abs(step)
  let overshoot_clamped = (overshoot gt 1e-4)*overshoot + (overshoot le 1e-4)*1e-4
  let overshoot_clamped = (overshoot_clamped lt 0.99)*overshoot_clamped + (overshoot_clamped ge 0.99)*0.99
  let zeta_step = -ln(overshoot_clamped)/sqrt(pi^2 + ln(overshoot_clamped)^2)
  let pm_overshoot = 180/pi*atan(2*zeta_step/sqrt(sqrt(1 + 4*zeta_step^4) - 2*zeta_step^2))

  * ringing
  * A limit of 1% of the step separates ringing from the simulator's own noise.
  let ring_limit = 0.01*abs(step)
  let ring_early = early_high - early_low
  let ring_late = late_high - late_low
  let quiet = quiet_high - quiet_low
  let pm_ring = 180
  if quiet gt ring_limit
    let pm_ring = 0
  end
  if ring_late gt ring_limit
    let deviation = v(x_$position) - x_after
    meas tran cross_first when deviation=0 cross=1 from=26u
    meas tran cross_fifth when deviation=0 cross=5 from=26u
    let omega = 4*pi/(cross_fifth - cross_first)
    let sigma = ln(ring_late/ring_early)/4e-6
    let zeta_ring = -sigma/sqrt(sigma^2 + omega^2)
    let pm_ring = 180/pi*atan(2*zeta_ring/sqrt(sqrt(1 + 4*zeta_ring^4) - 2*zeta_ring^2))
  end
  let pm_step = pm_overshoot
  if pm_ring lt pm_overshoot
    let pm_step = pm_ring
  end
  let step_mv = 1e3*step
  let overshoot_pct = 100*overshoot
  let ring_mv = 1e3*ring_late
  let quiet_mv = 1e3*quiet

  setplot const
  let step_mv_$position = {$step_run}.step_mv
  let overshoot_pct_$position = {$step_run}.overshoot_pct
  let ring_mv_$position = {$step_run}.ring_mv
  let quiet_mv_$position = {$step_run}.quiet_mv
  let pm_step_$position = {$step_run}.pm_step
  print step_mv_$position overshoot_pct_$position ring_mv_$position quiet_mv_$position pm_step_$position
  if pm_step_$position lt pm_deg
    let pm_deg = pm_step_$position
  end
end
print pm_deg
.endc
.end
