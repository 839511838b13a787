delay bench of truma_comparator: current drawn out of in stepped between 0 and 20 uA
.param vcm_level=0.9
.param iref_level=10u
.param ith_level=10u
* the amplifier's output capacitance, the largest over the corners of its extracted netlist (make load)
.param load_c=0.301p
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm_level}
* iref and ith come from PMOS mirrors, which go on driving the pins in power-down and stop at vdd, as references do
Ireference reference 0 {iref_level}
Xreference_diode reference reference vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
Xreference_source iref reference vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
Cref iref 0 1p
Ithreshold threshold 0 {ith_level}
Xthreshold_diode threshold threshold vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
Xthreshold_source ith threshold vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
Cth ith 0 1p
* released at 0.1 us, stepped on 2 us later, after the blanking, and off again at 4.1 us
Vpd pd 0 pwl(0 {vdd} 100n {vdd} 101n 0)
Iin in 0 pwl(0 0 2.1u 0 2.101u 20u 4.1u 20u 4.101u 0)
Cload in 0 {load_c}
Cwake wake 0 20f
Xdut vdd vss iref vcm ith in pd wake truma_comparator
.control
set num_threads=1
* steps of at most 5 ns: on the extracted netlist at tt both delays moved by 2 ns against 0.5 ns steps, in a tenth
* of the time
tran 0.5n 5u 0 5n
meas tran t_on when v(wake)=0.9 rise=1
meas tran t_off when v(wake)=0.9 fall=1
let rising = (t_on - 2.1005u) * 1e9
let falling = (t_off - 4.1005u) * 1e9
echo "t_delay = $&rising"
echo "t_delay = $&falling"
.endc
.end
