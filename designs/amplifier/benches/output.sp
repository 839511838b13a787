output bench of truma_amplifier: current into out against the voltage on out, with no input and with 20 uA into in
.param vcm_level=0.9
.param iref_level=10u
.param iin=0
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm_level}
Iref 0 iref {iref_level}
Cref iref 0 1p
Vpd pd 0 0
Iin 0 in {iin}
* the source holds out; the current into out flows out of its positive terminal
Vout out 0 {vcm_level}
Xdut vdd vss iref vcm pd in out h g5 g7 pcascode ncascode truma_amplifier
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let iout_idle = -i(vout) * 1e6
echo "iout_idle = $&iout_idle"
dc vout 0 1.8 0.02
let iout = -i(vout)
wrdata output_idle.txt iout
alterparam iin=20u
reset
op
let iout_20u = -i(vout) * 1e6
echo "iout_20u = $&iout_20u"
dc vout 0 1.8 0.02
let iout = -i(vout)
wrdata output_20u.txt iout
.endc
.end
