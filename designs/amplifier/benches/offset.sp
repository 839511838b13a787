offset bench of truma_amplifier: output current into RL with no input
.param vcm_level=0.9
.param iref_level=10u
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm_level}
Iref 0 iref {iref_level}
Cref iref 0 1p
Vpd pd 0 0
Iin 0 in 0
Vsense load out 0
RL load rail 1k
Vrail rail 0 {vcm_level}
Xdut vdd vss iref vcm pd in out h g5 g7 pcascode ncascode truma_amplifier
.control
set num_threads=1
op
let iout = i(vsense) * 1e6
echo "iout = $&iout"
.endc
.end
