.subckt amp_reg VDD VDDA VSS VCM OUT NODEB NODEA AMP AMPREF IREG PD BIAS_OK

* CONTROL LOGIC
XLI1 pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLI2 pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLN1 preset PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLN2 preset BIAS_OK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLP1 norstack PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLP2 preset BIAS_OK norstack VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLI3 presetb preset VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLI4 presetb preset VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BIAS
XB0 IREG IREG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ eight units of 125 nA
XB0PD IREG PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1 pbias IREG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 250 nA
XB2 pbias pbias VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ two PMOS units
XB2PD pbias pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DETECTORS
* Valley followers on OUT and NODEB face a replica on a tap of VCM. Five units face two, so that the
* extra drop of the short valley pulses tracks the replica over temperature and process.
XRT VCM tap VSS sky130_fd_pr__res_high_po w=0.35 l=788  $ tap at 0.862 of VCM, 0.15 uA
XRB tap tapsw VSS sky130_fd_pr__res_high_po w=0.35 l=4912
XRSW tapsw pdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1A VSS OUT det1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ weak inversion at 30 nA
XD1B VSS OUT det1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD1C VSS OUT det1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD1D VSS OUT det1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD1E VSS OUT det1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD1U det1 pbias VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 30 nA, 80 mV of droop a cycle
XCD1 det1 VSS sky130_fd_pr__cap_mim_m3_1 w=42 l=42  $ 3.5 pF
XD2A VSS NODEB det2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 0.05 pF on NODEB for all five
XD2B VSS NODEB det2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD2C VSS NODEB det2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD2D VSS NODEB det2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD2E VSS NODEB det2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD2U det2 pbias VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCD2 det2 VSS sky130_fd_pr__cap_mim_m3_1 w=42 l=42
XD3A VSS tap rep VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD3B VSS tap rep VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XD3U rep pbias VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD1R det1 presetb VDDA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ reads no amplitude at the kick
XD2R det2 presetb VDDA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCD3 rep VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ERROR TRANSCONDUCTOR
* One pair per detector, summed at the loads. Each pair sees about +-delta, and the sum stays odd in it.
XT1 tail1 IREG VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XT2 tail2 IREG VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP1A np det1 tail1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 0.1 V overdrive for a wide linear range
XP1B nn rep tail1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2A np det2 tail2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2B nn rep tail2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLDP np np VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLDN nn nn VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLDPPD np pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLDNPD nn pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCN nmid nn VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
XCND nmid nmid VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCNDPD nmid PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XO1P hold np VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
XO1N hold nmid VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XO2PA AMP np VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ two copies of the hold branch
XO2PB AMP np VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
XO2NA AMP nmid VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XO2NB AMP nmid VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=12 ad=0.435 as=0.435 pd=3.58 ps=3.58
XRA AMP AMPREF VSS sky130_fd_pr__res_high_po w=0.35 l=4000  $ about 65 mV of AMP per 10 mV of amplitude
XCA AMP VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45  $ 16 us with XRA

* REFERENCE FOLLOWER
* AMP returns to a copy of the zero node, so the AMP and hold branches work at the same drain voltage
* and AMP sits on AMPREF whenever the loop has settled, whatever the offset of the pairs.
XFTA ftail pbias VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 250 nA in all, twice the clamped current of XRA
XFTB ftail pbias VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF1 fmir zero ftail VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF2 AMPREF AMPREF ftail VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFM1 fmir fmir VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFM2 AMPREF fmir VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCLP VSS AMPREF AMP VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeps the XRA current within reach of the follower
XCLN VDDA AMPREF AMP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFMPD fmir PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* HOLD NODE
XRZ hold zero VSS sky130_fd_pr__res_high_po w=0.35 l=2000  $ 2 MOhm, zero at 8 kHz
XCZ zero VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70  $ 10 pF
XCC NODEA hold sky130_fd_pr__cap_mim_m3_1 w=14 l=14  $ 0.4 pF on NODEA
* XRZ loads the gate divider and advances its phase. XCQ adds the missing part from OUT, which lags
* node a by a quarter period, so that the gate carries about half of node a in phase.
XCQ OUT hold sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XHPD hold pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XZPD zero pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTGN hold preset zero VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ shorts XRZ during preset
XTGP hold presetb zero VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* TRIODE MOS
XMR NODEA hold VCM VCM sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ 9 uS at slow_cold with the gate near VSS

* PRESET AND CLAMP
* The comparator keeps its pull-down after BIAS_OK, so the hold node never rises above the
* conduction edge and the loop does not wind up while the amplitude is low.
XRP redge redge VCM VCM sky130_fd_pr__pfet_01v8_lvt w=19.2 l=1 ad=5.568 as=5.568 pd=38.98 ps=38.98  $ sixteen triode widths, under 0.1 uS at the edge
XRS redge IREG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 28 nA
XPT ptail pbias VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=0.8 l=4 ad=0.232 as=0.232 pd=2.18 ps=2.18  $ 50 nA
XPA1 o1 redge ptail VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA2 o1m hold ptail VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPM1 o1m o1m VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPM2 o1 o1m VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XO1PD o1 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD hold o1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 10 pF from VDD to the edge in about 1 us
XPU1 pullup presetb VDDA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPU2 hold o1 pullup VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ pull-up only while preset
.ends amp_reg
