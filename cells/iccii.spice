.subckt iccii VDD VDDA VSS VCM Y X XS XC Z IBIAS PD PDB
* SINK REFERENCE
xrref_shift IBIAS nbias VSS sky130_fd_pr__res_high_po w=0.35 l=200  $ cascode gate 0.2 V above the mirror gate
xnref_cas nbias IBIAS nref_mid VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ cascode, holds xnref at 0.2 V VDS
xnref nref_mid nbias nref_src VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ sink reference, moderate inversion at 1 uA
xrnref nref_src VSS VSS sky130_fd_pr__res_high_po w=0.35 l=200  $ 0.2 V degeneration, matches the sink units

* TURNAROUND FOR THE PMOS BIAS
xnturn_cas pcas IBIAS nturn_mid VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as the sink cascode
xnturn nturn_mid nbias nturn_src VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ copy of the sink unit, feeds the Z source
xrnturn nturn_src VSS VSS sky130_fd_pr__res_high_po w=0.35 l=200  $ as the sink unit
xrpshift pbias pcas VSS sky130_fd_pr__res_high_po w=0.35 l=100  $ 0.1 V cascode gate shift
xpturn_cas pbias pcas pturn_mid VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ wide for low VSD at 1 uA
xrpturn VDDA pturn_src VSS sky130_fd_pr__res_high_po w=0.35 l=200  $ 0.2 V degeneration, lvt Vth spread
xpturn pturn_mid pbias pturn_src VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 8x8: pfet_01v8_lvt Pelgrom 1.4 mV

* TAIL BIAS
xrptail VDDA ptail_src VSS sky130_fd_pr__res_high_po w=0.35 l=200  $ as the turnaround source
xptail ptail_mid pbias ptail_src VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit of the turnaround, 1 uA to the tails
xptail_cas ntail pcas ptail_mid VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ as the turnaround cascode
xntail ntail ntail VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ long tail reference, 1 uA

* Y PAIR
xny_in load_in Y y_src y_well sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ weak inversion, 0.9 mV Pelgrom
xny_ref load_out VCM y_ref_src y_well sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ matches xny_in
xry_in y_src y_well VSS sky130_fd_pr__res_high_po w=0.35 l=112.5  $ degeneration sets beta by ratio
xry_ref y_ref_src y_well VSS sky130_fd_pr__res_high_po w=0.35 l=112.5  $ matches xry_in
xny_tail_in y_src ntail VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ split tail, no DC drop across the degeneration
xny_tail_ref y_ref_src ntail VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches xny_tail_in

* X PAIR
* The X pair senses X through its own pin (XS), tied to X at the load, so that the sense wire carries
* no output current and a testbench can open the follower loop there. The compensation capacitor
* returns to X through a pin of its own (XC) for the same reason, so that its inner loop can be opened.
xnx_in load_in XS x_src x_well sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ same as the Y pair
xnx_ref load_out VCM x_ref_src x_well sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ matches xnx_in
xrx_in x_src x_well VSS sky130_fd_pr__res_high_po w=0.35 l=112.5  $ same as the Y pair
xrx_ref x_ref_src x_well VSS sky130_fd_pr__res_high_po w=0.35 l=112.5  $ matches xrx_in
xnx_tail_in x_src ntail VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same as the Y tails
xnx_tail_ref x_ref_src ntail VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches xnx_tail_in

* LOAD MIRROR
xrload_in1 VDDA load_in_src1 VSS sky130_fd_pr__res_high_po w=0.35 l=150  $ 0.15 V degeneration halves mirror offset
xpload_in1 load_in_mid load_in load_in_src1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 4x4 unit, 1 uA
xpload_in_cas1 load_in pcas load_in_mid VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 8/1: low VSD, and little Cgs on the source, which carries the compensation current
xrload_in2 VDDA load_in_src2 VSS sky130_fd_pr__res_high_po w=0.35 l=150  $ second unit
xpload_in2 load_in_mid load_in load_in_src2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ second unit
xpload_in_cas2 load_in pcas load_in_mid VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ second unit
xrload_out1 VDDA load_out_src1 VSS sky130_fd_pr__res_high_po w=0.35 l=150  $ matches the input side
xpload_out1 load_out_mid load_in load_out_src1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches the input side
xpload_out_cas1 load_out pcas load_out_mid VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 8/1: low VSD, and little Cgs on the source, which carries the compensation current
xrload_out2 VDDA load_out_src2 VSS sky130_fd_pr__res_high_po w=0.35 l=150  $ matches the input side
xpload_out2 load_out_mid load_in load_out_src2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches the input side
xpload_out_cas2 load_out pcas load_out_mid VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ matches the input side

* OUTPUT DEVICE AND 4:1 SPLIT
xpout1 out_mid load_out VDDA VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ pfet_01v8: load_out near load_in, pair VDS equal
xpout2 out_mid load_out VDDA VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ output unit 2 of 5
xpout3 out_mid load_out VDDA VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ output unit 3 of 5
xpout4 out_mid load_out VDDA VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ output unit 4 of 5
xpout5 out_mid load_out VDDA VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ output unit 5 of 5
xrsplit1 out_mid split1 VSS sky130_fd_pr__res_high_po w=0.35 l=150  $ 0.15 V, sets the 4:1 split to X and Z
xpsplit1 X psplit split1 VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58  $ 64/1: area of 32/2 for the split match, deeper weak inversion halves Cgs
xrsplit2 out_mid split2 VSS sky130_fd_pr__res_high_po w=0.35 l=150  $ split unit 2
xpsplit2 X psplit split2 VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58  $ split unit 2
xrsplit3 out_mid split3 VSS sky130_fd_pr__res_high_po w=0.35 l=150  $ split unit 3
xpsplit3 X psplit split3 VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58  $ split unit 3
xrsplit4 out_mid split4 VSS sky130_fd_pr__res_high_po w=0.35 l=150  $ split unit 4
xpsplit4 X psplit split4 VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58  $ split unit 4
xrsplit5 out_mid split5 VSS sky130_fd_pr__res_high_po w=0.35 l=150  $ quarter copy to the Z mirror
xpsplit5 zgate psplit split5 VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58  $ quarter copy cascode

* SPLIT CASCODE BIAS
* The split cascodes take their gate from a PTAT drop above VSS instead of the shared cascode bias,
* which follows VDDA. At ff, 85 C and 1.62 V the shared bias left them 9 mV of VSD with X at 1.1 V,
* and a fixed step above it would starve the output device at ss, -40 C. Their lvt Vsg falls as the
* PTAT drop rises, so their sources stay near 1.2 V over the corners and crossings.
xrpsplit_src VDDA psplit_src VSS sky130_fd_pr__res_high_po w=0.35 l=200  $ as the turnaround source
xpsplit_src psplit pbias psplit_src VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ uncascoded, its drain reaches 0.8 V at ff, 85 C
xrpsplit psplit psplit_low VSS sky130_fd_pr__res_high_po w=0.35 l=616  $ 0.66 V at tt; 624 left the output device 99.7 mV at slow_cold
xnpsplit_on psplit_low PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ opens the divider in power-down

* X SINK
xnsink1 sink_mid nbias sink_src1 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ sink unit, 1 uA, as the reference
xrnsink1 sink_src1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=200  $ 0.2 V degeneration
xnsink_cas1 X IBIAS sink_mid VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ cascode, isolates the sink from X
xnsink2 sink_mid nbias sink_src2 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ sink unit 2 of 4
xrnsink2 sink_src2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=200  $ sink unit 2 of 4
xnsink_cas2 X IBIAS sink_mid VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ sink unit 2 of 4
xnsink3 sink_mid nbias sink_src3 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ sink unit 3 of 4
xrnsink3 sink_src3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=200  $ sink unit 3 of 4
xnsink_cas3 X IBIAS sink_mid VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ sink unit 3 of 4
xnsink4 sink_mid nbias sink_src4 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ sink unit 4 of 4
xrnsink4 sink_src4 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=200  $ sink unit 4 of 4
xnsink_cas4 X IBIAS sink_mid VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ sink unit 4 of 4

* COMPENSATION
xccomp load_out_mid XC sky130_fd_pr__cap_mim_m3_1 w=12 l=12  $ 0.29 pF Miller through the cascode source

* Z MIRROR
xnzin_cas zgate IBIAS zin_mid VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as the sink cascode
xnzin zin_mid zgate zin_src VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ Z mirror input, same unit as the sink
xrnzin zin_src VSS VSS sky130_fd_pr__res_high_po w=0.35 l=160  $ 0.16 V: at 0.2 V the Z copy cascode ran out of headroom at ss, -40 C and 2.5 uA of X current
xnzout1 zout_mid zgate zout_src1 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ Z unit 1 of 4, mirrors the quarter copy
xrnzout1 zout_src1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=160  $ Z unit 1 of 4
xnzout_cas1 Z IBIAS zout_mid VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ cascoded for low Z conductance
xnzout2 zout_mid zgate zout_src2 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ Z unit 2 of 4
xrnzout2 zout_src2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=160  $ Z unit 2 of 4
xnzout_cas2 Z IBIAS zout_mid VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ Z unit 2 of 4
xnzout3 zout_mid zgate zout_src3 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ Z unit 3 of 4
xrnzout3 zout_src3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=160  $ Z unit 3 of 4
xnzout_cas3 Z IBIAS zout_mid VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ Z unit 3 of 4
xnzout4 zout_mid zgate zout_src4 VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ Z unit 4 of 4
xrnzout4 zout_src4 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=160  $ Z unit 4 of 4
xnzout_cas4 Z IBIAS zout_mid VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ Z unit 4 of 4

* Z SOURCE
xrpzsrc1 VDDA zsrc_src1 VSS sky130_fd_pr__res_high_po w=0.35 l=200  $ Z source unit, as the turnaround
xpzsrc1 zsrc_mid pbias zsrc_src1 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ Z source unit 1 of 4, 1 uA
xpzsrc_cas1 Z pcas zsrc_mid VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ cascoded for low Z conductance
xrpzsrc2 VDDA zsrc_src2 VSS sky130_fd_pr__res_high_po w=0.35 l=200  $ Z source unit 2 of 4
xpzsrc2 zsrc_mid pbias zsrc_src2 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ Z source unit 2 of 4
xpzsrc_cas2 Z pcas zsrc_mid VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ Z source unit 2 of 4
xrpzsrc3 VDDA zsrc_src3 VSS sky130_fd_pr__res_high_po w=0.35 l=200  $ Z source unit 3 of 4
xpzsrc3 zsrc_mid pbias zsrc_src3 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ Z source unit 3 of 4
xpzsrc_cas3 Z pcas zsrc_mid VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ Z source unit 3 of 4
xrpzsrc4 VDDA zsrc_src4 VSS sky130_fd_pr__res_high_po w=0.35 l=200  $ Z source unit 4 of 4
xpzsrc4 zsrc_mid pbias zsrc_src4 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ Z source unit 4 of 4
xpzsrc_cas4 Z pcas zsrc_mid VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ Z source unit 4 of 4

* POWER-DOWN CLAMPS
xpd_pbias pbias PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, DC clamp
xpd_pcas pcas PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, DC clamp
xpd_psplit psplit PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, DC clamp
xpd_ibias IBIAS PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, DC clamp
xpd_nbias nbias PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, DC clamp
xpd_ntail ntail PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, DC clamp
xpd_zgate zgate PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, DC clamp
.ends iccii
