.subckt amp_reg VDD VDDA VSS VCM OUT NODEA AMID AMP AMPREF IREG PD BIAS_OK KICK FB RDRAIN SENSE READY OKLO

* CONTROL LOGIC
XLI1 pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLI2 pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLN1 preset PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLN2 preset KICK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLP1 norstack PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLP2 preset KICK norstack VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLI3 presetb preset VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLI4 presetb preset VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* KICK DELAY
* The conveyors' cascode and tail biases settle 1 to 2 us after BIAS_OK. A kick fired before X3 drives
* OUT is followed by X3's own step, which Z3 mirrors into node a and which starts the core near 150%
* of its final amplitude, so the kick waits about 5 us more on a copy of the reference current.
* A restart drops the kick as BIAS_OK would, and holds it down until the delay has discharged.
XGI1 okb BIAS_OK okst VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGIA okst restartb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGI2 okb BIAS_OK VDDA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGIC okb restartb VDDA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGS kdly pbias VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 62 nA
XGD kdly okb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCGO kdly VSS sky130_fd_pr__cap_mim_m3_1 w=13 l=13  $ 0.34 pF, about 5 us
XGI3 kdlyb kdly VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long channel limits crowbar on the slow edge
XGI4 kdlyb kdly VDDA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGI5 KICK kdlyb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGI6 KICK kdlyb VDDA VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=4.94 ps=4.94

* ARMING DELAY
* The hold node stays at its preset for about half a period after BIAS_OK, until both detectors
* have seen an extreme of the kicked waveform. Released earlier, the loop reads no amplitude and
* lets the MOS go at the kick.
XAI1 kickb KICK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAI2 kickb KICK VDDA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAS arm pbias VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ about 13 nA
XAD arm kickb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCARM arm VSS sky130_fd_pr__cap_mim_m3_1 w=9.3 l=9.3  $ 0.18 pF, about one period
XAI3 armb arm VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long channel limits crowbar on the slow edge
XAI4 armb arm VDDA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAI5 armed armb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAI6 armed armb VDDA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHN1 hpre PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHN2 hpre armed VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHP1 hstack PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XHP2 hpre armed hstack VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XHI1 hpreb hpre VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHI2 hpreb hpre VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* RESTART MASK
* Set when READY rises, and cleared in power-down and whenever the kick delay is discharged, so that
* neither restart acts during a wake-up. Both latches carry 0.25 pF and 0.42/15 keepers, so that they
* switch slower than the simulator's 50 ns step. With 50 fF and 0.42/4 keepers, a step in which the
* restart latch switched landed this latch in its other state and cleared both before the kick moved.
XKL1 kdlow kdly VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ low threshold
XKL2 kdlow kdly VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCKL kdlow VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XMI1 readyb READY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2 readyb READY VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKS seen readyb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMKR seen kdlow VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMKP seen PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI3 seenb seen VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI4 seenb seen VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK1 seen seenb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak keepers
XMK2 seen seenb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCMK1 seen VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ 0.25 pF
XCMK2 seenb VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* RESTART LATCH
* Set by either restart timer and cleared once the kick delay has discharged, which also clears the
* timers through the mask. A restart that cleared the timers itself settled half set, with the timer at
* its inverter's threshold, and one cleared at the kick's fall ended before the delay had discharged.
XRSP1 restart quietpb VDDA VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRSP2 restart quietnb VDDA VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRSN restart kdlow VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRSPD restart PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRSI1 restartb restart VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRSI2 restartb restart VDDA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRSK1 restart restartb VDDA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak keepers
XRSK2 restart restartb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCRS1 restart VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCRS2 restartb VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* DETECTOR RE-ARM
* A valley or peak follower that has held a pulled level reads too much amplitude until it droops back,
* so the detectors are preset again once AMP has stayed under READY's window for about three periods.
XVS overs pbias VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ about 13 nA
XVP over OKLO overs VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XVN over OKLO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XVM over seenb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCOV over VSS sky130_fd_pr__cap_mim_m3_1 w=19.5 l=19.5  $ 0.79 pF, about three periods
XVI1 overb over VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long channel limits crowbar on the slow edge
XVI2 overb over VDDA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XVI3 rearm overb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XVI4 rearm overb VDDA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CROSSING COMPARATORS
* Node a settles on VCM through R2, so it gives the oscillation's mean with no filter (OUT's own mean
* moves with the load). Each pair is skewed four units to one, about 50 mV at node a, so an
* oscillation under about 100 mVpp counts as stopped and a small one that regrows without a kick
* still restarts.
XQTH qtailh pbias VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ about 26 nA
XQHA1 qha NODEA qtailh VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ four units on node a
XQHA2 qha NODEA qtailh VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQHA3 qha NODEA qtailh VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQHA4 qha NODEA qtailh VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQHB qhb VCM qtailh VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQHMA qhb qhb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQHMB qha qhb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQHI1 high qha VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long channel limits crowbar on the slow edge
XQHI2 high qha VDDA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQTL qtaill pbias VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQLA qla NODEA qtaill VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQLB1 qlb VCM qtaill VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ four units on VCM
XQLB2 qlb VCM qtaill VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQLB3 qlb VCM qtaill VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQLB4 qlb VCM qtaill VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQLMA qlb qlb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQLMB qla qlb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQLI1 lowb qla VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQLI2 lowb qla VDDA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* RESTART TIMERS
* Each timer is cleared while node a is beyond its own threshold. With neither excursion for about two
* periods, one of them runs out, whichever side node a stopped on.
XTPS quietps pbias VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ about 13 nA
XTPP quietp high quietps VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTPN quietp high VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTPM quietp seenb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCTP quietp VSS sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4  $ 0.7 pF, about two periods at fast_hot, where the timer's current is largest
XTPI1 quietpb quietp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTPI2 quietpb quietp VDDA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQLI3 lowbb lowb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQLI4 lowbb lowb VDDA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTNS quietns pbias VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTNP quietn lowbb quietns VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTNN quietn lowbb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTNM quietn seenb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCTN quietn VSS sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4
XTNI1 quietnb quietn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTNI2 quietnb quietn VDDA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BIAS
XB0 IREG IREG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ eight units of 125 nA
XB0PD IREG PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1 pbias IREG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 250 nA
XB2 pbias pbias VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ two PMOS units
XB2PD pbias pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DETECTOR BIAS
XBDN pdet IREG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=14 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 30 nA
XPB01 pdet pdet VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twelve units of 2.5 nA
XPB02 pdet pdet VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB03 pdet pdet VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB04 pdet pdet VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB05 pdet pdet VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB06 pdet pdet VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB07 pdet pdet VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB08 pdet pdet VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB09 pdet pdet VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB10 pdet pdet VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB11 pdet pdet VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB12 pdet pdet VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBDP ndet pbias VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 30 nA
XNB01 ndet ndet VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twelve units of 2.5 nA
XNB02 ndet ndet VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB03 ndet ndet VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB04 ndet ndet VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB05 ndet ndet VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB06 ndet ndet VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB07 ndet ndet VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB08 ndet ndet VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB09 ndet ndet VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB10 ndet ndet VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB11 ndet ndet VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB12 ndet ndet VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* DETECTORS
* Peak and valley of OUT, each held on 0.63 pF and discharged by one 2.5 nA unit, about 40 mV a period
* at tt and 17 mV at slow_cold. A weak-inversion follower settles to a smaller amplitude in about
* nUt/droop periods, so a smaller droop lags the amplitude loop by several periods at slow_cold, where it rings.
XDP VDDA OUT detp VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ weak inversion, conducts near the peak only
XDPS detp ndet VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCDP detp VSS sky130_fd_pr__cap_mim_m3_1 w=17.7 l=17.7  $ 0.63 pF, a detector lag near one period at slow_cold
XDPR detp preset VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ reads no amplitude at the kick
XDV VSS OUT detl VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDVS detl pdet VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCDV detl VSS sky130_fd_pr__cap_mim_m3_1 w=17.7 l=17.7
XDVR detl presetb VDDA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDPA detp rearm VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ re-arm
XDVA detl overb VDDA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* REPLICA PAIR
* The followers conduct only near the extremes, at about five times their discharge current
* (the ratio falls slowly with temperature), so each replica runs at five units.
XRT VCM taplo VSS sky130_fd_pr__res_high_po w=0.35 l=1994  $ target 0.350 VCM between VCM and the tap
XRB taplo tapsw VSS sky130_fd_pr__res_high_po w=0.35 l=3706
XRSW tapsw pdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRH VDDA VCM rephi VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRHS1 rephi ndet VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ five units
XRHS2 rephi ndet VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRHS3 rephi ndet VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRHS4 rephi ndet VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRHS5 rephi ndet VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCRH rephi VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XRL VSS taplo replo VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRLS1 replo pdet VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ five units, the conduction-weighted current
XRLS2 replo pdet VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRLS3 replo pdet VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRLS4 replo pdet VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRLS5 replo pdet VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCRL replo VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XRLR replo presetb VDDA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ERROR TRANSCONDUCTOR
* The valley pair (NMOS) and the peak pair (PMOS, folded by kp and kn) sum into np and nn. Both see
* the same shift of OUT's DC level, which cancels in the sum. The source resistors set their gm.
* Both tails of a pair feed one node that splits through the two resistors, so that the tails'
* mismatch does not reach the input. The mirror units on np, nn and nmid are 1.5/20 (PMOS) and
* 2.5/20 (NMOS) because their Vt mismatch sets the hold branch's offset and AMP's. The PMOS units
* run at a low W/L, where Vt moves their current less and their gates load np less than wider units.
XNA np detl nsa VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNB nn replo nsb VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRDNA nsa nsum VSS sky130_fd_pr__res_high_po w=0.35 l=1000  $ 2 MOhm between the sources
XRDNB nsb nsum VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XNTA nsum IREG VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 62 nA
XNTB nsum IREG VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPA kp detp psa VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPB kn rephi psb VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRDPA psa psum VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XRDPB psb psum VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XPTA psum pbias VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 62 nA
XPTB psum pbias VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKP kp kp VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKPM np kp VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKN kn kn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKNM nn kn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLDPA np np VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ two units, so the hold branch carries half
XLDPB np np VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XLDNA nn nn VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XLDNB nn nn VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XLDPPD np pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLDNPD nn pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCNA nmid nn VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCNB nmid nn VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCNDA nmid nmid VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XCNDB nmid nmid VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XCNDPD nmid PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XO1P hold np VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XO1N hold nmid VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XO2PA AMP np VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ three copies of the hold branch
XO2PB AMP np VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XO2PC AMP np VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XO2NA AMP nmid VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XO2NB AMP nmid VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XO2NC AMP nmid VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XRA AMP AMPREF VSS sky130_fd_pr__res_high_po w=0.35 l=4000
XCA AMP VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6  $ 8 us with XRA; at 16 us AMP lagged a slow envelope through READY's window

* REFERENCE FOLLOWER
* FB is tied to AMPREF at the top, and SENSE to RDRAIN, so that a testbench can open either loop.
* AMP returns to a copy of the zero node, so the AMP and hold branches work at the same drain voltage
* and AMP sits on AMPREF whenever the loop has settled, whatever the offset of the pairs.
XFTA ftail pbias VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 250 nA in all, twice the clamped current of XRA
XFTB ftail pbias VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF1 fmir zero ftail VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF2 AMPREF FB ftail VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFM1 fmir fmir VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFM2 AMPREF fmir VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCLP VSS AMPREF AMP VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeps the XRA current within reach of the follower
XCLN VDDA AMPREF AMP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFMPD fmir PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* HOLD NODE
XRZ hold zero VSS sky130_fd_pr__res_high_po w=0.35 l=2000  $ 2 MOhm, zero at 4 kHz
XCZ zero VSS sky130_fd_pr__cap_mim_m3_1 w=99 l=99  $ 20 pF
* XRZ loads the gate divider and advances its phase. XCQ adds the missing part from OUT, which lags
* node a by a quarter period, so that the gate carries about half of node a in phase. Both depend on
* the corner and the code (the gate gets 0.50 of node a at -12 deg at slow_cold and code 28, 0.37 at
* +11 deg at fast_hot and code 5), so the sizes balance HD2 between those two corners.
XCC NODEA hold sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8  $ 0.4 pF on NODEA
XCQ OUT hold sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5  $ 0.31 pF
XHPD hold pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XZPD zero pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* During the preset the comparator integrates on the 20 pF zero node. XRS gives that integrator a zero
* below the preset loop's crossover. Shorted outright, the loop kept 2.9 degrees at fast_hot and the hold
* node cycled by 0.3 V until the kick.
XTGN hold hpre zmid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ bypasses XRZ during the preset
XTGP hold hpreb zmid VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRS zmid zero VSS sky130_fd_pr__res_high_po w=0.35 l=80  $ 80 kOhm, zero at 100 kHz

* TRIODE MOS
* The n-well sits on AMID, the midpoint of R2, so that body effect stays symmetric when node a
* swings above VCM and its end becomes the source. With the well on VCM the MOS alone made 8% of H2
* at the slow_cold operating point, which the half-swing gate drive does not cancel.
XMR NODEA hold VCM AMID sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ 9 uS at slow_cold with the gate near VSS

* RANGE BOUND
* A replica unit at a fixed share of the reference current gives the gate level of about 60% of G2 at tt
* and slow_cold, well above any settled share. Once the zero node, the hold node's mean, falls
* below it, a comparator feeds 125 nA into the hold node, twice what the error stage can sink, so a
* pulled OUT can no longer turn the MOS fully on. Compared with the hold node itself, the clamp cut the
* gate drive's negative peaks at slow_cold and held the amplitude near 390 mVpp.
XBDR vbound vbound VCM VCM sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ replica of XMR
XBDS vbound IREG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1 uA
XBT btail pbias VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ about 26 nA
XBA bout zero btail VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBB bmir vbound btail VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBMA bmir bmir VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBMB bout bmir VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN bpd bout bsrc VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBI bsrc IREG VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 125 nA
XBP1 bpd bpd VDDA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBP2 hold bpd VDDA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBPPD bpd pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PRESET
* Four triode units carry 240 nA from VCM, and the comparator sets their gate so that they drop what
* a res_high_po drops at the same current. The preset is then a fixed share of G2 at every corner.
* The drop is 20 mV because the pair's offset reaches several mV: at 10 mV one tt sample held the
* units fully on and the kicked envelope died.
* The settled MOS takes about 30% of G2 at slow_cold and code 28, 24% at tt and 7% at fast_hot and
* code 5, so a 24% preset trims the kick's growth at slow_cold, where the loop is slowest to catch it.
XMRR1 RDRAIN hold VCM VCM sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ four triode units
XMRR2 RDRAIN hold VCM VCM sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMRR3 RDRAIN hold VCM VCM sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMRR4 RDRAIN hold VCM VCM sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XRDK RDRAIN hpre rdmid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRDIA rdmid IREG VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=7 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two units of 120 nA
XRDIB rdmid IREG VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=7 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRX VCM rres VSS sky130_fd_pr__res_high_po w=0.35 l=82.3  $ four units at 24% of G2
XRXK rres hpre rxmid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRXIA rxmid IREG VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=7 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRXIB rxmid IREG VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=7 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPTS ptop hpreb VDDA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPT ptail pbias ptop VDD sky130_fd_pr__pfet_01v8_lvt w=0.8 l=4 ad=0.232 as=0.232 pd=2.18 ps=2.18  $ 50 nA
XPA1 o1 SENSE ptail VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPA2 o1m rres ptail VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPM1 o1m o1m VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ a 0.42 um mirror put 6 mV of offset on one tt sample
XPM2 o1 o1m VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XO1PD o1 hpreb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD hold o1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, so that the crossover stays near 600 kHz at fast_hot, where this stage's current is largest
XPU1 pullup hpreb VDDA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPU2 hold o1 pullup VDD sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends amp_reg
