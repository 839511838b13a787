supply bench of truma_comparator: vdd, vcm, in, iref and ith currents, powered up and down
.param vcm_level=0.9
.param iref_level=10u
.param ith_level=10u
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm_level}
* iref and ith come from PMOS mirrors on a supply of their own, which go on driving the pins in power-down and
* stop at that supply, as references do; their currents are counted at the pins and not in vdd
Vsource source 0 {vdd}
Ireference reference 0 {iref_level}
Xreference_diode reference reference source source sky130_fd_pr__pfet_01v8 w=4 l=2
Xreference_source reference_fed reference source source sky130_fd_pr__pfet_01v8 w=4 l=2
Vref reference_fed iref 0
Cref iref 0 1p
Ithreshold threshold 0 {ith_level}
Xthreshold_diode threshold threshold source source sky130_fd_pr__pfet_01v8 w=4 l=2
Xthreshold_source threshold_fed threshold source source sky130_fd_pr__pfet_01v8 w=4 l=2
Vth threshold_fed ith 0
Cth ith 0 1p
.param down=0 held=0 hold=1e12
Vpd pd 0 {down * vdd}
* in is held by a source through a resistor that is opened while powered up
Vin hold 0 {held}
Rhold hold in {hold}
Cwake wake 0 20f
Xdut vdd vss iref vcm ith in pd wake truma_comparator
.control
set num_threads=1
op
let vdd_on = -i(vdd) * 1e6
let vcm_on = abs(i(vcm)) * 1e6
let in_on = abs(i(vin)) * 1e6
let idd_on = vdd_on + vcm_on + in_on
echo "vdd_on = $&vdd_on"
echo "vcm_on = $&vcm_on"
echo "in_on = $&in_on"
let iref_on = i(vref) * 1e6
let ith_on = i(vth) * 1e6
echo "iref_on = $&iref_on"
echo "ith_on = $&ith_on"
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
  let idd_pd = vdd_pd + vcm_pd + in_pd
  echo "vdd_pd = $&vdd_pd"
  echo "vcm_pd = $&vcm_pd"
  echo "in_pd = $&in_pd"
  let iref_pd = abs(i(vref)) * 1e9
  let ith_pd = abs(i(vth)) * 1e9
  echo "iref_pd = $&iref_pd"
  echo "ith_pd = $&ith_pd"
  echo "idd_pd = $&idd_pd"
  echo "wake_pd = $&v(wake)"
end
.endc
.end
