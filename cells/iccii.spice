.subckt iccii VDD VDDA VSS VCM Y X Z IBIAS PD PDB

* BIAS
* IBIAS feeds a self-biased cascode, so the port sits 0.2 V above a plain diode (0.79 V at tt, 0.87 V at slow_cold).
xnref_cas nbias IBIAS nbias_mid VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low density keeps the bottom Vds
xnref nbias_mid nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA unit in weak inversion
xrnref IBIAS nbias VSS sky130_fd_pr__res_high_po w=0.35 l=200 $ 0.2 V at 1 uA

xnpref_cas pcas IBIAS npref_mid VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnpref npref_mid nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrpref_top pbias pcas_load VSS sky130_fd_pr__res_high_po w=0.35 l=130 $ tap for the load cascodes, which must fit under the output device's Vsg at fast_hot
xrpref_bottom pcas_load pcas VSS sky130_fd_pr__res_high_po w=0.35 l=120 $ 0.25 V at 1 uA, leaves the PMOS cascodes saturated at fast_hot
xppref_cas pbias pcas ppref_mid VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xppref ppref_mid pbias VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA unit

* INPUT PAIRS
* Each side has its own tail and the degeneration sits between the sources, so no bias current drops across it.
* The bodies sit on the resistor midpoint in a deep n-well. With bodies on VSS the two pairs see opposite common modes, the body effect no longer cancels, and HD2 rises by about 6 dB.
xny_in load_in Y y_src y_well sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion at 0.86 uA
xny_ref load_out VCM y_ref_src y_well sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xry_in y_src y_well VSS sky130_fd_pr__res_high_po w=0.35 l=112.5 $ linear to about 0.2 V
xry_ref y_ref_src y_well VSS sky130_fd_pr__res_high_po w=0.35 l=112.5
xny_tail_in y_src nbias VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 0.86 uA, long for low gds
xny_tail_ref y_ref_src nbias VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58

xnx_in load_in X x_src x_well sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnx_ref load_out VCM x_ref_src x_well sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrx_in x_src x_well VSS sky130_fd_pr__res_high_po w=0.35 l=112.5
xrx_ref x_ref_src x_well VSS sky130_fd_pr__res_high_po w=0.35 l=112.5
xnx_tail_in x_src nbias VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnx_tail_ref x_ref_src nbias VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58

* MIRROR LOAD
xpload_in load_in_mid load_in VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1.7 uA
xpload_in_cas load_in pcas_load load_in_mid VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpload_out load_out_mid load_in VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpload_out_cas load_out pcas_load load_out_mid VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ the pairs alone then set the first stage gain

* OUTPUT STAGE
xpout1 out_mid load_out VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four units of 1 uA, small gate for the compensation
xpout2 out_mid load_out VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpout3 out_mid load_out VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpout4 out_mid load_out VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpout_cas X pcas out_mid VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ long, so the copy sees the same drain voltage

xnsink1 sink_mid nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four units, 4 uA
xnsink2 sink_mid nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnsink3 sink_mid nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnsink4 sink_mid nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnsink_cas X IBIAS sink_mid VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58

* COMPENSATION
* The capacitor returns to the load cascode's source rather than the output gate, which keeps 55 degrees with 2 pF on X at fast_hot.
xccomp load_out_mid X sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 290 fF

* Z OUTPUT
* A quarter copy of the output device, mirrored four times up, keeps the Z side at 5 uA.
xpcopy copy_mid load_out VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one output unit
xpcopy_cas zgate pcas copy_mid VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnzin_cas zgate IBIAS zin_mid VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnzin zin_mid zgate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

xnzout1 zout_mid zgate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four units of the copy
xnzout2 zout_mid zgate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnzout3 zout_mid zgate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnzout4 zout_mid zgate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnzout_cas Z IBIAS zout_mid VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58

xpzsrc1 zsrc_mid pbias VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four units, the sink's 4 uA
xpzsrc2 zsrc_mid pbias VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpzsrc3 zsrc_mid pbias VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpzsrc4 zsrc_mid pbias VDDA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpzsrc_cas Z pcas zsrc_mid VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58

* POWER DOWN
* The mirror load and output gates are left free, because pulling them to VDD leaks 4 nA at fast_hot through the lvt stacks into the collapsed VDDA.
* X and Z stay isolated, since every cascode gate on them goes to VDD. The load cascode tap follows pcas and pbias through its resistors.
xpd_pbias VDD PDB pbias VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_pcas VDD PDB pcas VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_ibias IBIAS PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_nbias nbias PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_zgate zgate PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends iccii
