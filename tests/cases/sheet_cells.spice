* The cells of bench wake
* iccii, extracted by Magic
.subckt iccii VDD VSS Y X Z
M1 X Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1
.ends

* amp_reg
.subckt amp_reg VDD VSS OUT AMP
* HOLD NODE
R1 OUT AMP 1meg
.ends
