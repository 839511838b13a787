speed bench of truma_amplifier: 100 us of transient with 10 kHz, 20 uA peak into in, for the model's speed
.param vcm_level=0.9
.param iref_level=10u
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm_level}
Iref 0 iref {iref_level}
Cref iref 0 1p
Vpd pd 0 0
Iin 0 in sin(0 20u 10k)
Vsense load out 0
RL load rail 1k
Vrail rail 0 {vcm_level}
Xdut vdd vss iref vcm pd in out h g5 g7 pcascode ncascode truma_amplifier
.control
set num_threads=1
tran 200n 100u 0 200n
meas tran peak max i(vsense) from=0 to=100u
let peak_ua = peak * 1e6
echo "peak_ua = $&peak_ua"
.endc
.end
