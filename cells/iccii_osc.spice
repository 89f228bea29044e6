.subckt iccii_osc VDD VSS VCM PD T0 T1 T2 T3 T4 OUT READY

* BIAS AND POWER-DOWN
XBIAS VDD VDDA VSS PD PDB ibias1 ibias2 ibias3 ireg icmp bias_ok bias_ref

* CONVEYORS
XC1 VDD VDDA VSS VCM d x1 x1 x1 b ibias1 PD PDB iccii
XC2 VDD VDDA VSS VCM a d d d a ibias2 PD PDB iccii
XC3 VDD VDDA VSS VCM b OUT OUT OUT a ibias3 PD PDB iccii

* CAPACITORS
XC2A a VSS sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85  $ C2, 20 pF
XC5A b VSS sky130_fd_pr__cap_mim_m3_1 w=96.29 l=96.29  $ C5a, 18.6 pF
XC5B b plate sky130_fd_pr__cap_mim_m3_1 w=26.31 l=26.31  $ C5b, 1.4 pF, a 59 mV kick on top of node b's 84 mV offset

* RESISTORS
XR2A a amid VSS sky130_fd_pr__res_high_po w=0.35 l=39.02  $ G2 in two halves, 79.6 kOhm, the midpoint biases the triode MOS's well
XR2B amid VCM VSS sky130_fd_pr__res_high_po w=0.35 l=39.02
XR3 d VCM VSS sky130_fd_pr__res_high_po w=0.35 l=63.07  $ G3 = 1.25 G2, the excess the regulator trims away
XR4 OUT r4top VSS sky130_fd_pr__res_high_po w=0.35 l=86.06  $ G4, 86.6 kOhm, plus the 1 MOhm load makes the nominal G

* TRIM, KICK, AMPLITUDE LOOP, READY
XTRIM VCM x1 T0 T1 T2 T3 T4 VDD VSS d trim_bank
XKICK VDD VSS VCM PD kick_ok a b plate r4top kick
XREG VDD VDDA VSS VCM OUT a amid amp ampref ireg PD bias_ok kick_ok ampref rsense rsense READY oklo amp_reg
XCMP VDD VDDA VSS amp ampref VCM icmp bias_ok PD READY oklo ready_cmp

* WIRE LOAD ESTIMATES
CWA a VSS 40f
CWB b VSS 40f
CWD d VSS 20f
CWX1 x1 VSS 30f
CWOUT OUT VSS 30f
CWVDDA VDDA VSS 100f
CWAMP amp VSS 10f
CWAMPREF ampref VSS 10f
CWOK bias_ok VSS 15f
CWKICK kick_ok VSS 15f
.ends iccii_osc
