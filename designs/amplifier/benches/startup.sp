startup bench of truma_amplifier: release of pd at 100 ns, with no input, with 20 uA stepped on either way, and with 5 uA held on
.param vcm_level=0.9
.param iref_level=10u
.param istep=0
.param ihold=0
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm_level}
* iref comes from a PMOS mirror, which goes on driving the pin in power-down and stops at vdd, as a reference does
Ireference reference 0 {iref_level}
Xreference_diode reference reference vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
Xreference_out iref reference vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
Cref iref 0 1p
Vpd pd 0 pwl(0 {vdd} 100n {vdd} 101n 0)
Iin 0 in pwl(0 0 100n 0 101n {istep})
Vsense load out 0
RL load rail 1k
Vrail rail 0 {vcm_level}
Xdut vdd vss iref vcm pd in out h g5 g7 pcascode ncascode truma_amplifier
* a PMOS mirror holds ihold into in through power-down and stops at vdd, as a detector does with the switch open
Iset hold 0 {ihold}
Xhold_diode hold hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2
Xhold_out held hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2
Vheld held in 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 3u 0 2n
let vsg6 = v(h) - v(g5)
let vgs8 = v(g7)
let vsgc6 = v(h) - v(pcascode)
let vgsc8 = v(ncascode)
wrdata startup.txt vsg6 vgs8 vsgc6 vgsc8
alterparam istep=20u
reset
tran 2n 3u 0 2n
let iout = i(vsense)
wrdata startup_up.txt iout
alterparam istep=-20u
reset
tran 2n 3u 0 2n
let iout = i(vsense)
wrdata startup_down.txt iout
alterparam istep=0
alterparam ihold=5u
reset
tran 2n 3u 0 2n
let iout = i(vsense)
let iin = i(vheld)
wrdata startup_hold.txt iout iin
.endc
.end
