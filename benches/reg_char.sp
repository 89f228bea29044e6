amplitude regulator and ready comparator characterization
.include cells/amp_reg.spice
.include cells/ready_cmp.spice
.param mvpp=300 delta=0.063 f0=100k
.param wrc={2*3.14159265*f0*1e6*20e-12}
.param gainc={sqrt(1+wrc*wrc)} phase={atan(wrc)*180/3.14159265}

* SUPPLIES AND CONTROLS
vdd vdd 0 {vdd}
vddreg vdd vddreg 0
vddcmp vdd vddcmp 0
vdda vdda 0 pwl(0 0 5u 0 5.1u {vdd})
vddareg vdda vddareg 0
vddacmp vdda vddacmp 0
vvcm vcmsrc 0 {vcm}
rvcm vcmsrc vcm 1k
vpd pdsrc 0 pwl(0 {vdd} 5u {vdd} 5.005u 0)
rpd pdsrc pd 1k
vok oksrc 0 pwl(0 0 10u 0 10.005u {vdd})
rok oksrc ok 1k
ireg vddareg ireg 1u
icmp vddacmp icmp 1u

* SIGNAL DRIVE
* OUT sits delta below VCM, as the load puts it. Node a is driven through 1 MOhm into 20 pF, so its
* source is scaled and advanced to give the same swing at the node.
vout outsrc 0 sin({vcm-delta} {mvpp*0.5e-3} {f0})
rout outsrc out 1k
cout out 0 2p
va asrc 0 sin({vcm} {mvpp*0.5e-3*gainc} {f0} 0 0 {phase+90})
ra asrc a 1meg
ca a 0 20p
ramid1 a amid 10meg
ramid2 amid vcm 10meg
.ic v(a)={vcm}

* DEVICES UNDER TEST
xreg vddreg vddareg 0 vcm out a amid amp ampref ireg pd ok ok ampref rsense rsense ready oklo amp_reg
xcmp vddcmp vddacmp 0 amp ampref vcm icmp ok pd ready oklo ready_cmp
cready ready 0 5p

* TRIODE COPY AND G2
* A copy of the triode MOS with its gate on the hold node reads the conductance at 5 mV, and a copy
* of R2 gives G2 at the same corner.
bcopy gcopy 0 v=v(xreg.hold)
ecopy dcopy 0 vcm 0 1
vcopyd dcopy dcopy2 0.005
vcopys vcm scopy 0
xcopy dcopy2 gcopy scopy scopy sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
vr2 dcopy r2top 0.005
xr2 r2top r2bot 0 sky130_fd_pr__res_high_po w=0.35 l=79.0
vr2s r2bot vcm 0

.save v(amp) v(ampref) v(ready) v(xreg.hold) i(vcopys) i(vr2s) i(vddreg) i(vddareg) i(vddcmp) i(vddacmp) v(vdd)
.save v(xreg.detp) v(xreg.detl) v(xreg.rephi) v(xreg.replo) v(xreg.hpre)
.control
set num_threads=1
let level = vector(5)
let detect = vector(5)
let error = vector(5)
let index = 0
foreach mv 250 275 300 325 350
  alterparam mvpp=$mv
  reset
  tran 20n 200u 0 20n
  let reading = (v(xreg.detp)-v(xreg.rephi)-v(xreg.detl)+v(xreg.replo))*1000
  let dvamp = (v(amp)-v(ampref))*1000
  meas tran detm avg reading from=160u to=200u
  meas tran ampm avg dvamp from=160u to=200u
  meas tran rdy avg v(ready) from=190u to=200u
  meas tran vddm avg v(vdd) from=190u to=200u
  set rstate = 0
  if rdy > vddm/2
    set rstate = 1
  end
  echo "detector_mv_$mv = $&detm"
  echo "amp_mv_$mv = $&ampm"
  echo "ready_$mv = $rstate"
  let level[index] = $mv
  let detect[index] = detm
  let error[index] = ampm
  if $mv = 300
    let ireg_tot = (i(vddreg)+i(vddareg))*1e6
    let icmp_tot = (i(vddcmp)+i(vddacmp))*1e6
    let gcopy = i(vcopys)/0.005
    let g2 = -i(vr2s)/0.005
    meas tran iregm avg ireg_tot from=160u to=200u
    meas tran icmpm avg icmp_tot from=160u to=200u
    meas tran gpre avg gcopy from=14u to=15u
    meas tran gr2 avg g2 from=14u to=15u
    meas tran tarm when v(xreg.hpre)=0.9 fall=1
    let preset_pct = 100*gpre/gr2
    let arm_us = (tarm-10u)*1e6
    echo "idd_reg_ua = $&iregm"
    echo "idd_cmp_ua = $&icmpm"
    echo "preset_pct = $&preset_pct"
    echo "arm_us = $&arm_us"
  end
  let index = index + 1
end

* Targets, where the detector reading and AMP cross zero
let slope = (detect[4]-detect[0])/(level[4]-level[0])
let target_mvpp = level[2] - detect[2]/slope
let amp_slope = (error[3]-error[1])/(level[3]-level[1])
let amp_target_mvpp = level[2] - error[2]/amp_slope
echo "detector_gain = $&slope"
set gain = "$&slope"
echo "target_mvpp = $&target_mvpp"
echo "amp_target_mvpp = $&amp_target_mvpp"

* DC level of OUT moved by 30 mV either way at 300 mVpp
alterparam mvpp=300
alterparam delta=0.033
reset
tran 20n 200u 0 20n
let reading = (v(xreg.detp)-v(xreg.rephi)-v(xreg.detl)+v(xreg.replo))*1000
meas tran dethi avg reading from=160u to=200u
set readhi = "$&dethi"
alterparam delta=0.093
reset
tran 20n 200u 0 20n
let reading = (v(xreg.detp)-v(xreg.rephi)-v(xreg.detl)+v(xreg.replo))*1000
meas tran detlo avg reading from=160u to=200u
let dc_shift_mvpp = ( $readhi - detlo ) / $gain / 2
echo "target_shift_mv_per_30mv = $&dc_shift_mvpp"
.endc
.end
