.subckt ready_cmp VDD VDDA VSS AMP AMPREF VCM ICMP BIAS_OK PD READY OKLO

* BIAS
XB0 ICMP ICMP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ eight units of 125 nA
XB0PD ICMP PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1 pref ICMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XB2 pref pref VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB2PD pref pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WINDOW THRESHOLDS
* The source and the sink cancel in AMPREF. READY widens the window by 15 mV on each side.
XWS thhi pref VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=2.65 l=11 ad=0.7685 as=0.7685 pd=5.88 ps=5.88  $ 44 nA into 1 MOhm, 2.65 um wide because at L = 11 the PMOS gives a quarter less than its ratio to XB2
XRWH thhi AMPREF VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XRWL AMPREF thlo VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XWK thlo ICMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=11 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 44 nA, matches XWS
XHS1 hyss pref VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 15 nA of hysteresis
XHS2 thhi readyb hyss VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHK1A hyskm ICMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ two in series for 15 nA
XHK1B hysk ICMP hyskm VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHK2 thlo READY hysk VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* UPPER COMPARATOR
XTH tailh pref VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPH1 mirh AMP tailh VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPH2 outh thhi tailh VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNH1 mirh mirh VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=8 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNH2 outh mirh VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=8 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XSH1 okhi outh VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSH2 okhi pref VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* LOWER COMPARATOR
XTL taill pref VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPL1 mirl thlo taill VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPL2 outl AMP taill VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNL1 mirl mirl VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=8 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNL2 outl mirl VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=8 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XSL1 OKLO outl VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSL2 OKLO pref VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* WINDOW GATE
XGN1 winb okhi gstack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGN2 gstack OKLO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGP1 winb okhi VDDA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGP2 winb OKLO VDDA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* FILTER
* The window must hold for about four periods before READY rises, because the envelope rings after the kick, and any exit discharges at once.
XFS fsrc pref VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 80 nA
XFP filt winb fsrc VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFN filt winb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFPD filt PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCFL filt VSS sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6  $ 4 pF

* OUTPUT
XOI1 filtb filt VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long channel limits crowbar on the slow edge
XOI2 filtb filt VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOI3 filtok filtb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOI4 filtok filtb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XOI5 pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOI6 pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XON1 readyb filtok nand1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XON2 nand1 pdb nand2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XON3 nand2 BIAS_OK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XOP1 readyb filtok VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XOP2 readyb pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XOP3 readyb BIAS_OK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XODN READY readyb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 5 pF in about 100 ns
XODP READY readyb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends ready_cmp
