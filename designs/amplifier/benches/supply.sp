supply bench of truma_amplifier: vdd, vcm, in and iref currents, powered up and down
.param vcm_level=0.9
.param iref_level=10u
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm_level}
* iref comes from a PMOS mirror on a supply of its own, which goes on driving the pin in power-down and stops at
* that supply, as a reference does; its current is counted at the pin and not in vdd
Vsource source 0 {vdd}
Iset bias 0 {iref_level}
Xbias bias bias source source sky130_fd_pr__pfet_01v8 w=4 l=2
Xsource fed bias source source sky130_fd_pr__pfet_01v8 w=4 l=2
Vref fed iref 0
Cref iref 0 1p
.param down=0 held=0 hold=1e12
Vpd pd 0 {down * vdd}
* in is held by a source through a resistor that is opened while powered up
Vin hold 0 {held}
Rhold hold in {hold}
Vsense load out 0
RL load rail 1k
Vrail rail 0 {vcm_level}
Xdut vdd vss iref vcm pd in out h g5 g7 pcascode ncascode truma_amplifier
.control
set num_threads=1
op
let vdd_on = -i(vdd) * 1e6
let vcm_on = abs(i(vcm)) * 1e6
let in_on = abs(i(vin)) * 1e6
let idd_on = vdd_on + vcm_on + in_on
echo "vdd_on = $&vdd_on"
echo "vcm_on = $&vcm_on"
let iref_on = i(vref) * 1e6
echo "in_on = $&in_on"
echo "iref_on = $&iref_on"
echo "idd_on = $&idd_on"

foreach level 0 0.9 1.8
  alterparam down=1
  alterparam hold=1m
  alterparam held=$level
  reset
  op
  let vdd_pd = -i(vdd) * 1e9
  let vcm_pd = abs(i(vcm)) * 1e9
  let in_pd = abs(i(vin)) * 1e9
  let iref_pd = abs(i(vref)) * 1e9
  let idd_pd = vdd_pd + vcm_pd + in_pd + iref_pd
  echo "vdd_pd = $&vdd_pd"
  echo "vcm_pd = $&vcm_pd"
  echo "in_pd = $&in_pd"
  echo "iref_pd = $&iref_pd"
  echo "idd_pd = $&idd_pd"
end
.endc
.end
