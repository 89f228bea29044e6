.subckt kick VDD VSS VCM PD BIAS_OK NODEA NODEB PLATE R4TOP

* RUN LOGIC
XIN1 pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP1 pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN2 pdbuf pdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives the R4 switch gate
XIP2 pdbuf pdb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=4.94 ps=4.94
XNA1 runb BIAS_OK nand VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNA2 nand pdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNA3 runb BIAS_OK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNA4 runb pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN3 run runb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIP3 run runb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=4.94 ps=4.94

* PLATE DELAY
* The plate must move only after both reset switches are open, so two slow inverters hold it back by a few nanoseconds.
XIN4 rund1 run VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP4 rund1 run VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN5 rund rund1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP5 rund rund1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* RESET SWITCHES
XRA NODEA run VCM VCM sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 5 kOhm at ss -40 C holds node a within a few mV
XRB NODEB run VCM VCM sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PLATE DRIVER
XPP PLATE rund VCM VCM sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ plate at VCM while held
XPN PLATE rund VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ steps C5b to VSS in about 20 ns

* R4 SWITCH
XR4S R4TOP pdbuf VCM VCM sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ 0.8 kOhm at ss -40 C, 1% of R4
.ends kick
