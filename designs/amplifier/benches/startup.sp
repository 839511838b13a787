startup bench of truma_amplifier: release of pd at 100 ns, with no input and with 20 uA stepped on either way
.param vcm_level=0.9
.param istep=0
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm_level}
Iref 0 iref 10u
Cref iref 0 1p
Vpd pd 0 pwl(0 {vdd} 100n {vdd} 101n 0)
Iin 0 in pwl(0 0 100n 0 101n {istep})
Vsense load out 0
RL load rail 1k
Vrail rail 0 {vcm_level}
Xdut vdd vss iref vcm pd in out h g5 g7 pcascode ncascode truma_amplifier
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
.endc
.end
