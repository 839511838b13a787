receiver bench of truma_amplifier and truma_comparator: false wakes over pd cycles, wake levels, delay and threshold
.param vcm_level=0.9
.param iref_level=10u
.param ith_level=10u
.param iset=0
.param istep=0
.param tstep=1
.param ramp=0
.param cycles=0
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm_level}
* a source of its own for each reference pin, so that no block's bias is split. Each is a PMOS mirror, which
* goes on driving its pin in power-down, where the block opens the pin, and stops at vdd
Iamplifier amplifier_reference 0 {iref_level}
Xamplifier_diode amplifier_reference amplifier_reference vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
Xamplifier_source iref_amplifier amplifier_reference vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
Camplifier iref_amplifier 0 1p
Icomparator comparator_reference 0 {iref_level}
Xcomparator_diode comparator_reference comparator_reference vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
Xcomparator_source iref_comparator comparator_reference vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
Ccomparator iref_comparator 0 1p
Ith threshold 0 {ith_level}
Xthreshold_diode threshold threshold vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
Xthreshold_source ith threshold vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
Cth ith 0 1p
* pd cycled three times (2 us high, 5 us low) when cycles is 1, else high for 2 us and released at 2 us
Vpd pd 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 7u 0 7.001u {cycles*vdd} 9u {cycles*vdd} 9.001u 0 14u 0 14.001u {cycles*vdd}
+ 16u {cycles*vdd} 16.001u 0)
* the detector's current: iset held from the start, istep stepped on at tstep, or a ramp of 1 uA/us from 3 us
Ihold hold 0 {iset}
Istep hold 0 pwl(0 0 {tstep} 0 {tstep + 1n} {istep})
Iramp hold 0 pwl(0 0 3u 0 23u {ramp*20u})
* a PMOS mirror feeds in and stops at vdd, as the envelope detector's output stage does
Xdiode hold hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2
Xsource fed hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2
Vin fed in 0
Xamplifier vdd vss iref_amplifier vcm pd in out h g5 g7 pcascode ncascode truma_amplifier
Xcomparator vdd vss iref_comparator vcm ith out pd wake truma_comparator
Cwake wake 0 20f
.control
set num_threads=1
* rises of wake above 0.9 V, counted over the saved points
alterparam cycles=1
reset
tran 2n 21u 0 2n
let high = v(wake) gt 0.9
let n = length(high)
let rises = high[1,n-1] * (1 - high[0,n-2])
let false_wakes = mean(rises) * length(rises)
echo "false_wakes = $&false_wakes"
alterparam iset=5u
reset
tran 2n 21u 0 2n
let high = v(wake) gt 0.9
let n = length(high)
let rises = high[1,n-1] * (1 - high[0,n-2])
let false_wakes_5u = mean(rises) * length(rises)
echo "false_wakes_5u = $&false_wakes_5u"
* released at 2 us, 20 uA stepped on 1 us later; the run ends 2.5 us after the release, past the 2 us that the
* blanking may take at the crossings
alterparam cycles=0
alterparam iset=0
alterparam istep=20u
alterparam tstep=3u
reset
tran 2n 4.5u 0 2n
meas tran wake_high find v(wake) at=4.5u
* 5 uA stepped on 1 us after the release
alterparam istep=5u
reset
tran 2n 6u 0 2n
meas tran wake_low max v(wake) from=3u to=6u
* 20 uA stepped on 3 us after the release
alterparam istep=20u
alterparam tstep=5u
reset
tran 2n 5.5u 0 2n
meas tran t_cross when v(wake)=0.9 rise=1 from=5u
let t_wake = (t_cross - 5.0005u) * 1e9
echo "t_wake = $&t_wake"
* ramp from 1 us after the release, 0 to 20 uA over 20 us; the current is read where it enters in
alterparam istep=0
alterparam ramp=1
reset
tran 2n 23u 0 2n
meas tran t_trip when v(wake)=0.9 rise=1 from=3u
meas tran iin_trip find i(vin) at=t_trip
let threshold = iin_trip * 1e6
echo "threshold = $&threshold"
.endc
.end
