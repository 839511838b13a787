ac bench of truma_amplifier: current gain, input and output resistance, bandwidth
.param vcm_level=0.9
.param iref_level=10u
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm_level}
Iref 0 iref {iref_level}
Cref iref 0 1p
Vpd pd 0 0
Iin 0 in dc 0 ac 1
* the sense source carries the current into out, and drives out for the output resistance
Vsense load out dc 0 ac 0
RL load rail 1k
Vrail rail 0 {vcm_level}
Xdut vdd vss iref vcm pd in out h g5 g7 pcascode ncascode truma_amplifier
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 1k 10G
let gain_real = real(i(vsense))
let gain_size = mag(i(vsense))
let input_size = mag(v(in))
meas ac gain_100k find gain_real at=100e3
meas ac gain_reference find gain_size at=100e3
let gain_corner = gain_reference / sqrt(2)
meas ac f3db_hz when gain_size=gain_corner fall=1
meas ac rin_1meg find input_size at=1e6
let f3db = f3db_hz / 1e6
echo "gain_100k = $&gain_100k"
echo "rin_1meg = $&rin_1meg"
echo "f3db = $&f3db"
wrdata ac_response.txt gain_size input_size

* output resistance: 1 V at the sense source, no input; the loop holds RL and the output in series
alter @iin[acmag] = 0
alter @vsense[acmag] = 1
ac dec 10 10k 1meg
let output_impedance = -1 / i(vsense) - 1000
let output_real = real(output_impedance)
meas ac rout_ohm find output_real at=100e3
let rout = rout_ohm / 1e3
echo "rout = $&rout"
.endc
.end
