albite analog leaves, each alone in the idle state of the slower speed

.include spice/albite_cdac.spice

.param input=1.2
.param top_plate=5.2p
.param sub_plate=0.17p

* supplies, one set for each leaf kind so that each reads alone
vdd_comparator vdd_comparator 0 {vdd}
vdd_switch vdd_switch 0 {vdd}
vdd_driver vdd_driver 0 {vdd}
vrefp_driver vrefp_driver 0 {vrefp}
vrefn_driver vrefn_driver 0 {vrefn}
vdd_subarray vdd_subarray 0 {vdd}

* an input near full scale, where the switches and the join hold the most voltage
vinput_p vinp 0 {vcm + input/2}
vinput_n vinn 0 {vcm - input/2}
vcommon vcm 0 {vcm}

* Sample is low for 100 ns to charge the bootstrap capacitors and then stays high, as through
* the idle frames. Enable and the clock stay low. Each kind takes sample from a source of its
* own, so that the charge that its input draws over the 100 ps step gives the logic's load.
vsample_switch sample_switch 0 pwl(0 0 100n 0 100.1n {vdd})
vsample_subarray sample_subarray 0 pwl(0 0 100n 0 100.1n {vdd})
venable enable 0 0
vclock clk 0 0
vhigh high 0 {vdd}
vlow low 0 0

* comparator, inputs at the common mode
xcomparator vcm vcm clk enable q vdd_comparator 0 albite_comparator
cq q 0 5f

* both sampling switches tracking into the sampling capacitance
xswitch_p vinp top_p sample_switch vdd_switch 0 albite_bootstrap_switch
xswitch_n vinn top_n sample_switch vdd_switch 0 albite_bootstrap_switch
ctop_p top_p 0 {top_plate}
ctop_n top_n 0 {top_plate}

* both dac sides, levels in the sampling state (every even level high), top plates held
xdac_p vcm vcm high low high low high low high low high low high low high low high low high
+ vrefp_driver vrefn_driver vdd_driver 0 albite_cdac
xdac_n vcm vcm high low high low high low high low high low high low high low high low high
+ vrefp_driver vrefn_driver vdd_driver 0 albite_cdac

* sub-array switch, its joins open across the tracked input and the sub-arrays shorted
xsubarray vinp vinn sub_p sub_n sample_subarray vdd_subarray 0 albite_subarray_switch
csub_p sub_p 0 {sub_plate}
csub_n sub_n 0 {sub_plate}

.control
set num_threads=1
save i(vdd_comparator) i(vdd_switch) i(vdd_driver) i(vrefp_driver) i(vrefn_driver) i(vdd_subarray)
+ i(vsample_switch) i(vsample_subarray) v(vdd_switch)
tran 1n 2.1u

* mean currents over the last microsecond, each supply by its magnitude
meas tran comparator_vdd avg i(vdd_comparator) from=1.1u to=2.1u
meas tran switch_vdd avg i(vdd_switch) from=1.1u to=2.1u
meas tran driver_vdd avg i(vdd_driver) from=1.1u to=2.1u
meas tran driver_vrefp avg i(vrefp_driver) from=1.1u to=2.1u
meas tran driver_vrefn avg i(vrefn_driver) from=1.1u to=2.1u
meas tran subarray_vdd avg i(vdd_subarray) from=1.1u to=2.1u

let comparator = abs(comparator_vdd) * 1e9
let switches = abs(switch_vdd) * 1e9
let drivers = (abs(driver_vdd) + abs(driver_vrefp) + abs(driver_vrefn)) * 1e9
let subarray = abs(subarray_vdd) * 1e9
let leaves = comparator + switches + drivers + subarray
echo "comparator_idle_na = $&comparator"
echo "switch_idle_na = $&switches"
echo "driver_idle_na = $&drivers"
echo "subarray_switch_idle_na = $&subarray"
echo "leaves_idle_na = $&leaves"

* Input loads, per instance, from a second run with a fine step, since the idle run's long
* steps misread the charge of the 100 ps edge by a third.
tran 5p 105n
meas tran switch_sample_charge integ i(vsample_switch) from=99.9n to=105n
meas tran subarray_sample_charge integ i(vsample_subarray) from=99.9n to=105n
let supply = v(vdd_switch)[0]
let switch_load = -switch_sample_charge / 2 / supply * 1e15
let subarray_load = -subarray_sample_charge / supply * 1e15
echo "switch_sample_load_ff = $&switch_load"
echo "subarray_sample_load_ff = $&subarray_load"
.endc

.end
