supply bench of truma_comparator: vdd, vcm and in currents, powered up and down
.param vcm_level=0.9
.param iref_level=10u
.param ith_level=10u
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm_level}
Iref 0 iref {iref_level}
Cref iref 0 1p
Ith 0 ith {ith_level}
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
  echo "idd_pd = $&idd_pd"
  echo "wake_pd = $&v(wake)"
end
.endc
.end
