iccii characterization with the next conveyor's Y input on X
.include cells/iccii.spice
.include cells/bias_ref.spice

* SUPPLIES AND BIAS
* The conveyors run from the bias reference and its VDDA header, as in the macro, because the split
* cascodes' gate bias follows the reference's PTAT current. The DUT's current is read at its VDDA and IBIAS pins.
vdd vdd 0 {vdd}
vcm_source vcm_source 0 {vcm}
rvcm vcm_source vcm 1k
vpd pd 0 0
xbias vdd vdda 0 pd pdb ibias_source ibias_next ibias_room ireg icmp bias_ok bias_ref
vibias ibias_source ibias 0
vsupply vdda vdda_dut 0

* STIMULUS
* The sine starts after 30 us, so the supply current is read from a quiet stretch before it.
vy_dc y_dc 0 dc {vcm} ac 1
vy_sine y_source y_dc dc 0 sin(0 0.15 100k 30u)
ry y_source y 1k
vz z 0 {vcm}

* DEVICE UNDER TEST
xdut vdd vdda_dut 0 vcm y x x x z ibias pd pdb iccii
vix x_load x 0
rload x_load vcm 63.7k

* NEXT CONVEYOR
vz_next z_next 0 {vcm}
xnext vdd vdda 0 vcm x_load x_next x_next x_next z_next ibias_next pd pdb iccii
rload_next x_next vcm 63.7k

* HEADROOM CONVEYOR
* The same 63.7 kOhm load takes 3.9 uA from X at 1.1 V, more than any conveyor sources in the macro.
vcm_room_source vcm_room_source 0 {vcm}
rvcm_room vcm_room_source vcm_room 1k
vy_room y_room 0 dc {2*vcm - 1.1}
vz_room z_room 0 {vcm}
xroom vdd vdda 0 vcm_room y_room x_room x_room x_room z_room ibias_room pd pdb iccii
rload_room x_room vcm_room 63.7k

.control
set num_threads=1
save all

* SMALL SIGNAL
op
let x_offset_mv = 1e3*(v(x) - v(vcm))
let iz_offset_na = 1e9*(-i(vz) + i(vix))
print x_offset_mv iz_offset_na
ac dec 20 100 10meg
let beta_ac = -(v(x)-v(vcm))/(v(y)-v(vcm))
let alpha_ac = i(vz)/i(vix)
let beta_re = real(beta_ac)
let alpha_re = real(alpha_ac)
let lag_x = -180/pi*cph(beta_ac)
let lag_z = -180/pi*cph(alpha_ac)
meas ac beta find beta_re at=1e3
meas ac alpha find alpha_re at=1e3
meas ac lag_x_deg find lag_x at=1e5
meas ac lag_z_deg find lag_z at=1e5
print beta alpha lag_x_deg lag_z_deg

* LARGE SIGNAL CURRENT TRANSFER
* Y from 0.69 to 1.01 V moves Ix over about +/-2.5 uA through the 63.7 kOhm load.
dc vy_dc 0.69 1.01 0.01
let alpha_dc = deriv(i(vz))/deriv(i(vix))
meas dc alpha_min min alpha_dc
meas dc alpha_max max alpha_dc
print alpha_min alpha_max

* Z OUTPUT CONDUCTANCE
dc vz 0.62 1.08 0.01
let gz = abs(deriv(i(vz)))*1e6
meas dc gz_low find gz at=0.63
meas dc gz_mid find gz at=0.85
meas dc gz_high find gz at=1.07
let gz_us = max(max(gz_low, gz_mid), gz_high)
print gz_low gz_mid gz_high gz_us

* TAIL HEADROOM
alter vy_dc dc=0.63
op
let vtail_mv = 1e3*min(min(v(xdut.y_src), v(xdut.y_ref_src)), min(v(xdut.x_src), v(xdut.x_ref_src)))
print vtail_mv
alter vy_dc dc={vcm}

* HEADROOM WITH X AT 1.1 V
* VSD of the output device, of the split cascodes and of the quarter-copy cascode. The split sources
* are read at split5, whose unit carries the same current through the same resistor.
dc vy_room 0.58 0.62 0.0025
let vsd_out = v(vdda) - v(xroom.out_mid)
let vsd_split = v(xroom.split5) - v(x_room)
let vsd_copy = v(xroom.split5) - v(xroom.zgate)
meas dc room_out find vsd_out when v(x_room)=1.1
meas dc room_split find vsd_split when v(x_room)=1.1
meas dc room_copy find vsd_copy when v(x_room)=1.1
let room_out_mv = 1e3*room_out
let room_split_mv = 1e3*room_split
let room_copy_mv = 1e3*room_copy
print room_out_mv room_split_mv room_copy_mv

* SUPPLY CURRENT AND DISTORTION
tran 20n 150u 0 20n
meas tran idd_avg avg i(vsupply) from=10u to=28u
meas tran ibias_avg avg i(vibias) from=10u to=28u
let idd_ua = 1e6*(idd_avg + ibias_avg)
print idd_ua
* Ten periods are taken by a time mask, so the point count may follow the time step.
linearize v(x)
let xv = v(x) - mean(v(x))
let tv = time
let window = (tv ge 50u) * (tv lt 150u)
let points = mean(window)
let w = 2*pi*1e5
let h1 = 2*sqrt(mean(window*xv*cos(w*tv))^2 + mean(window*xv*sin(w*tv))^2)/points
let h2 = 2*sqrt(mean(window*xv*cos(2*w*tv))^2 + mean(window*xv*sin(2*w*tv))^2)/points
let h3 = 2*sqrt(mean(window*xv*cos(3*w*tv))^2 + mean(window*xv*sin(3*w*tv))^2)/points
let hd2_dbc = 20*log10(h2/h1)
let hd3_dbc = 20*log10(h3/h1)
let hd_dbc = 10*log10((h2^2 + h3^2)/h1^2)
let x_peak_mv = 1e3*h1
print hd2_dbc hd3_dbc hd_dbc x_peak_mv
.endc
.end
