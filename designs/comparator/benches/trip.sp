trip bench of truma_comparator: current drawn out of in ramped 0 to 40 uA and back
.param vcm_level=0.9
.param iref_level=10u
.param ith_level=10u
* the amplifier's output capacitance, the largest over the corners of its extracted netlist (make load)
.param load_c=0.301p
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm_level}
Iref 0 iref {iref_level}
Cref iref 0 1p
Ith 0 ith {ith_level}
Cth ith 0 1p
Vpd pd 0 0
Iin in 0 pwl(0 0 100u 40u 200u 0)
Cload in 0 {load_c}
Cwake wake 0 20f
Xdut vdd vss iref vcm ith in pd wake truma_comparator
.control
set num_threads=1
* steps of at most 200 ns, 0.08 uA of the ramp: on the extracted netlist at tt the trips moved by 0.02 and 0.03 uA
* against 20 ns steps, in a seventh of the time
tran 20n 200u 0 200n
set wr_singlescale wr_vecnames
wrdata trip_response.txt v(in) v(wake)
meas tran t_rise when v(wake)=0.9 rise=1
meas tran t_fall when v(wake)=0.9 fall=1
meas tran v_trip find v(in) at=t_rise
meas tran v_reference find v(vcm) at=t_rise
meas tran vin_min min v(in)
meas tran vin_max max v(in)
let rise = t_rise / 100u * 40
let fall = (200u - t_fall) / 100u * 40
let hysteresis = rise - fall
let vin_trip = (v_trip - v_reference) * 1e3
echo "rise = $&rise"
echo "fall = $&fall"
echo "hysteresis = $&hysteresis"
echo "vin_min = $&vin_min"
echo "vin_max = $&vin_max"
echo "vin_trip = $&vin_trip"
.endc
.end
