amplitude regulator and ready comparator characterization
.include cells/amp_reg.spice
.include cells/ready_cmp.spice
.param ampmv=150 delta=0.063 f0=100k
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
* Nodes a and b are driven through 1 MOhm into 20 pF, so the sources are scaled and advanced to give the wanted swing at the node.
vout outsrc 0 sin({vcm-delta} {-ampmv*1e-3} {f0})
rout outsrc out 1k
vb bsrc 0 sin({vcm+delta} {ampmv*1e-3*gainc} {f0} 0 0 {phase})
rb bsrc b 1meg
cb b 0 20p
va asrc 0 sin({vcm} {ampmv*1e-3*gainc} {f0} 0 0 {phase+90})
ra asrc a 1meg
ca a 0 20p
.ic v(b)={vcm+delta} v(a)={vcm+ampmv*1e-3}

* DEVICES UNDER TEST
xreg vddreg vddareg 0 vcm out b a amp ampref ireg pd ok amp_reg
xcmp vddcmp vddacmp 0 amp ampref vcm icmp ok pd ready ready_cmp
cready ready 0 5p

* TRIODE COPY
* A copy of the triode MOS with its gate on the hold node reads the conductance at 5 mV.
bcopy gcopy 0 v=v(xreg.hold)
ecopy dcopy 0 vcm 0 1
vcopyd dcopy dcopy2 0.005
vcopys vcm scopy 0
xcopy dcopy2 gcopy scopy scopy sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98

.save v(amp) v(ampref) v(ready) v(xreg.hold) i(vcopys) i(vddreg) i(vddareg) i(vddcmp) i(vddacmp) i(vvcm) v(vdd)
.control
set num_threads=1
set prevdv = 0
set prevmv = 0
set atarget = -1
foreach mv 120 135 150 165 180
  alterparam ampmv=$mv
  reset
  tran 20n 300u 0 20n
  let dvamp = v(amp)-v(ampref)
  let gcopy = i(vcopys)/0.005*1e6
  let ireg_tot = (i(vddreg)+i(vddareg))*1e6
  let icmp_tot = (i(vddcmp)+i(vddacmp))*1e6
  let ivcm = -i(vvcm)*1e6
  meas tran dvm avg dvamp from=280u to=300u
  meas tran gm avg gcopy from=280u to=300u
  meas tran rdy avg v(ready) from=290u to=300u
  meas tran vddm avg v(vdd) from=290u to=300u
  meas tran iregm avg ireg_tot from=280u to=300u
  meas tran icmpm avg icmp_tot from=280u to=300u
  meas tran ivcmm avg ivcm from=280u to=300u
  let amp_mv = dvm*1000
  set rstate = 0
  if rdy > vddm/2
    set rstate = 1
  end
  echo "gmos_us_$mv = $&gm"
  echo "amp_mv_$mv = $&amp_mv"
  echo "ready_$mv = $rstate"
  if $mv = 150
    meas tran hpre find v(xreg.hold) at=9.9u
    let hlim = hpre+0.01
    meas tran tpre when v(xreg.hold)=hlim fall=1
    let preset_us = (tpre-5u)*1e6
    let idd_ua = iregm+icmpm
    echo "preset_us = $&preset_us"
    echo "idd_reg_ua = $&iregm"
    echo "idd_cmp_ua = $&icmpm"
    echo "idd_ua = $&idd_ua"
    echo "ivcm_ua = $&ivcmm"
  end
  let prod = $prevdv*dvm
  if $prevmv > 0
    if prod <= 0
      if $atarget < 0
        let across = $prevmv + ( $mv - $prevmv ) * $prevdv / ( $prevdv - dvm )
        set atarget = "$&across"
      end
    end
  end
  set prevdv = "$&dvm"
  set prevmv = $mv
end
echo "a_target_mv = $atarget"
.endc
.end
