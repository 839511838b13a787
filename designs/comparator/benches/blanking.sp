blanking bench of truma_comparator: time from the release until wake may rise
.param vcm_level=0.9
.param iref_level=10u
.param ith_level=10u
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
* powered up with nothing drawn, down for 1 us and released at 1.5 us, with 20 uA drawn from the release so
* that wake rises once the blanking ends
Vpd pd 0 pwl(0 0 0.5u 0 0.501u {vdd} 1.5u {vdd} 1.501u 0)
Iin in 0 pwl(0 0 1.5u 0 1.501u 20u)
Cwake wake 0 20f
Xdut vdd vss iref vcm ith in pd wake truma_comparator
.control
set num_threads=1
tran 1n 4.5u 0 5n
meas tran t_up when v(wake)=0.9 rise=1 from=1.5u
* from the rise of pd: wake must stay low while the power-down parks the nodes of the decision
meas tran wake_down max v(wake) from=0.5u to=1.5u
let blanking = (t_up - 1.5005u) * 1e9
echo "blanking = $&blanking"
echo "wake_down = $&wake_down"
.endc
.end
