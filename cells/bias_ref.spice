.subckt bias_ref VDD VDDA VSS PD PDB IBIAS1 IBIAS2 IBIAS3 IREG ICMP BIAS_OK

* POWER-DOWN BUFFERS
XIPD1 PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives every cell's power-down gates
XIPD2 PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIPD5 pdbuf PDB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives the header gate
XIPD6 pdbuf PDB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* HEADER
XHDR1 VDDA pdbuf VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 20 mV at 65 uA, ss -40 C; l=0.5 cuts ff 85 C leakage 100 times
XHDR2 VDDA pdbuf VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XVDDAPD VDDA PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ drains VDDA in power-down

* BETA MULTIPLIER
XMN1 ng ng VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit, weak inversion at 1 uA
XMN2A pg ng ns VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ eight units, ln(8) of source drop
XMN2B pg ng ns VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2C pg ng ns VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2D pg ng ns VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2E pg ng ns VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2F pg ng ns VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2G pg ng ns VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2H pg ng ns VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRS ns VSS VSS sky130_fd_pr__res_high_po w=0.69 l=150  $ sets 1 uA at tt
XMP1 pg pg VDDA VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ diode side
XMP2 ng pg VDDA VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD1 pg PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ mirror gates to VDD in power-down
XMPD2 ng PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* START-UP
XSU1 su VSS sum VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak pull-up in two long halves
XSU0 sum VSS VDDA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSU2 su ng VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1 uA copy, overpowers the pull-up
XSU3 pg su VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ kicks the mirror while su is high
* In power-down the n-well leakage into su can lift it until XSU3 conducts from the clamped mirror gate,
* 1.3 uA at tt, so su is held low there.
XSUPD su PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUTS
XO1 IBIAS1 pg VDDA VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XO2 IBIAS2 pg VDDA VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XO3 IBIAS3 pg VDDA VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XO4 IREG pg VDDA VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XO5 ICMP pg VDDA VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SUPPLY DETECTOR
* Two branches on the divider tap compare a unit XCQN1 against eight units XCQN2 that sit XRQS higher.
* Their currents are equal where XRQS drops UT ln 8, so the tap trips at Vgs + 2 (XRQ/XRQS) UT ln 8,
* a Vgs that falls with temperature plus a term that rises with it: 1.37 to 1.44 V of VDD over process
* and -40 to 85 C. Below the trip, and with the mirror or the tap starved, okq stays low.
XRD1 VDDA tap VSS sky130_fd_pr__res_high_po w=0.35 l=1440  $ 0.5 uA divider, on VDDA so it is cut in PD; tap at 0.6 VDD
XRD2 tap VSS VSS sky130_fd_pr__res_high_po w=0.35 l=2160
XCQN1 cqd tap cqs VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit; 32 um2 each, as 4/4 units gave 60 mV of trip spread over ten samples
XCQN2A okq tap cqs2 VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ eight units, ln(8) of source drop
XCQN2B okq tap cqs2 VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCQN2C okq tap cqs2 VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCQN2D okq tap cqs2 VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCQN2E okq tap cqs2 VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCQN2F okq tap cqs2 VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCQN2G okq tap cqs2 VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCQN2H okq tap cqs2 VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRQS cqs2 cqs VSS sky130_fd_pr__res_high_po w=0.35 l=300  $ 0.3 MOhm, sets about 0.2 uA a branch at the trip
XRQ cqs VSS VSS sky130_fd_pr__res_high_po w=0.35 l=590  $ ratio to XRQS sets the temperature balance; 560 gave 1.34 to 1.41 V
XCQP1 cqd cqd VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ low-Vt mirror, so it still conducts at the trip at ss -40 C
XCQP2 okq cqd VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 32 um2, 2/2 units gave most of the 60 mV spread
XCQIN q okq VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ q is high while the supply is low
XCQIP q okq VDDA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* START DELAY
XDLP dly pg VDDA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ about 0.1 uA, charges only with the reference running
XDLN dly q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDLR dly PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCDL dly VSS sky130_fd_pr__cap_mim_m3_1 w=17 l=17  $ 0.6 pF for about 2 us

* FLAG
XFI1 dlyb dly VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long channel limits crowbar on the slow edge
XFI2 dlyb dly VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFN1 BIAS_OK dlyb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFN2 BIAS_OK PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFP1 flagm dlyb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XFP2 BIAS_OK PD flagm VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends bias_ref
