amplitude regulator local loop stability
.include cells/amp_reg.spice
.include cells/ready_cmp.spice
.include cells/bias_ref.spice

* Each loop is opened at a gate by a series voltage source in one copy of its rig and a shunt
* current source in an identical copy (Middlebrook's double injection), so one .ac run gives both
* ratios and neither the pairs nor the loads need to match.

vdd vdd 0 {vdd}
vpd pdsrc 0 0
rpd pdsrc pd 1k

* REFERENCE FOLLOWER RIG
* The zero node sits at a level of the hold node's range, as on its 20 pF in a settled loop, and AMP
* is held there for DC only, so that the clamps stay off while AMP keeps its own load at AC.
.subckt follower_rig vdd pd fb ampref ampdc
vvcm vcmsrc 0 {vcm}
rvcm vcmsrc vcm 1k
xbias vdd vdda 0 pd pdb ib1 ib2 ib3 ireg icmp ok bias_ref
xsink1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
vok okrun 0 {vdd}
xreg vdd vdda 0 vcm out a amid amp ampref ireg pd okrun okrun fb rsense rsense ready oklo amp_reg
xcmp vdd vdda 0 amp ampref vcm icmp okrun pd ready oklo ready_cmp
cready ready 0 5p
lampdc ampdc amp 1meg
xr2a a amid 0 sky130_fd_pr__res_high_po w=0.35 l=39.02
xr2b amid vcm 0 sky130_fd_pr__res_high_po w=0.35 l=39.02
xc2 a 0 sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85
vout outsrc 0 {vcm-0.063}
rout outsrc out 1k
cout out 0 2p
campref ampref 0 10f
camp amp 0 50f
.ends follower_rig

* PRESET COMPARATOR RIG
* BIAS_OK and KICK are low, so the comparator holds the hold node at its preset, with node a held by
* the reset switch.
.subckt preset_rig vdd pd sense rdrain
vvcm vcmsrc 0 {vcm}
rvcm vcmsrc vcm 1k
xbias vdd vdda 0 pd pdb ib1 ib2 ib3 ireg icmp ok bias_ref
xsink1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
vok okpre 0 0
xreg vdd vdda 0 vcm out a amid amp ampref ireg pd okpre okpre ampref rdrain sense ready oklo amp_reg
xcmp vdd vdda 0 amp ampref vcm icmp okpre pd ready oklo ready_cmp
cready ready 0 5p
xrh a vcm 0 sky130_fd_pr__res_high_po w=0.35 l=5
ramid amid vcm 1k
xc2 a 0 sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85
vout outsrc 0 {vcm}
rout outsrc out 1k
cout out 0 2p
.ends preset_rig

* FOLLOWER, VOLTAGE AND CURRENT INJECTION
vzero_v xfv.xreg.zero 0 dc 0.45
vamp_v ampdc_v 0 dc 0.45
xfv vdd pd fb_v ampref_v ampdc_v follower_rig
vinj_fv fb_v ampref_v dc 0 ac 1
vzero_i xfi.xreg.zero 0 dc 0.45
vamp_i ampdc_i 0 dc 0.45
xfi vdd pd fb_i ampref_i ampdc_i follower_rig
vinj_fi fb_i ampref_i dc 0
iinj_fi 0 ampref_i dc 0 ac 1

* PRESET COMPARATOR, VOLTAGE AND CURRENT INJECTION
xpv vdd pd sense_v rdrain_v preset_rig
vinj_pv sense_v rdrain_v dc 0 ac 1
xpi vdd pd sense_i rdrain_i preset_rig
vinj_pi sense_i rdrain_i dc 0
iinj_pi 0 rdrain_i dc 0 ac 1

.control
set num_threads=1
set worst = 180

* FOLLOWER
* The hold node spans about 0.15 V (slow_cold) to 0.65 V (fast_hot), so the worst of three levels counts.
foreach mv 150 450 650
  let level = $mv/1000
  alter vzero_v dc = $&level
  alter vamp_v dc = $&level
  alter vzero_i dc = $&level
  alter vamp_i dc = $&level
  ac dec 40 10 100meg
  let tv = -v(ampref_v)/v(fb_v)
  let ti = -(1+i(vinj_fi))/i(vinj_fi)
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = cph(t)*180/pi
  meas ac fc when tdb=0 fall=1
  meas ac phc find tph at=fc
  let margin = 180 + phc
  let fc_khz = fc/1000
  echo "follower_fc_khz_$mv = $&fc_khz"
  echo "follower_pm_deg_$mv = $&margin"
  if margin < $worst
    set worst = "$&margin"
  end
end

* PRESET COMPARATOR
ac dec 40 1 100meg
print v(xpv.xreg.hold)[0] v(rdrain_v)[0] v(xpv.xreg.rres)[0]
let tv = -v(rdrain_v)/v(sense_v)
let ti = -(1+i(vinj_pi))/i(vinj_pi)
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = cph(t)*180/pi
meas ac fc when tdb=0 fall=1
meas ac phc find tph at=fc
let margin = 180 + phc
let fc_khz = fc/1000
echo "preset_fc_khz = $&fc_khz"
echo "preset_pm_deg = $&margin"
if margin < $worst
  set worst = "$&margin"
end
echo "pm_deg = $worst"
.endc
.end
