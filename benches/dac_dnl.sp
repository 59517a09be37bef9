albite capacitive DAC, mid-scale DNL, gain and settling of the largest half

.include spice/albite_cdac.spice
.include spice/albite_adc.spice

* supplies through 5 ohm
vsupply vdd_source 0 {vdd}
vreference_p vrefp_source 0 {vrefp}
vreference_n vrefn_source 0 {vrefn}
rsupply vdd_source vdd 5
rreference_p vrefp_source vrefp 5
rreference_n vrefn_source vrefn 5

* a small differential input through 50 ohm, so that the sampling attenuation can be read
.param sampled=0.3
vinput_p vinp_source 0 {vcm + sampled/2}
vinput_n vinn_source 0 {vcm - sampled/2}
rinput_p vinp_source vinp 50
rinput_n vinn_source vinn 50

* comparator idle, clock and enable held low
vclock clk_source 0 0
rclock clk_source clk 50
venable enable_source 0 0
renable enable_source enable 50

* sample low for 60 ns to charge the bootstrap capacitors, track for 100 ns, then hold
vsample sample_source 0 pwl(0 0 60n 0 61n {vdd} 160n {vdd} 161n 0)
rsample sample_source sample 50

* bottom-plate states, each held for 30 ns from its edge
* 180 ns  MSB step, comparison 0 with q = 1
* 210 ns  code 0 after comparisons 0 to 8
* 240 ns  code 511
* 270 ns  code 512
* 300 ns  code 1023
vlevel_p16 level_p16_source 0 pwl(0 {vdd} 180n {vdd} 181n 0 210n 0 211n {vdd} 270n {vdd} 271n 0)
vlevel_p15 level_p15_source 0 pwl(0 0 210n 0 211n {vdd} 270n {vdd} 271n 0)
vlevel_p14 level_p14_source 0 pwl(0 {vdd} 240n {vdd} 241n 0 270n 0 271n {vdd} 300n {vdd} 301n 0)
vlevel_p13 level_p13_source 0 pwl(0 0 210n 0 211n {vdd} 240n {vdd} 241n 0 270n 0 271n {vdd} 300n {vdd} 301n 0)
vlevel_p12 level_p12_source 0 pwl(0 {vdd} 240n {vdd} 241n 0 270n 0 271n {vdd} 300n {vdd} 301n 0)
vlevel_p11 level_p11_source 0 pwl(0 0 210n 0 211n {vdd} 240n {vdd} 241n 0 270n 0 271n {vdd} 300n {vdd} 301n 0)
vlevel_p10 level_p10_source 0 pwl(0 {vdd} 240n {vdd} 241n 0 270n 0 271n {vdd} 300n {vdd} 301n 0)
vlevel_p9 level_p9_source 0 pwl(0 0 210n 0 211n {vdd} 240n {vdd} 241n 0 270n 0 271n {vdd} 300n {vdd} 301n 0)
vlevel_p8 level_p8_source 0 pwl(0 {vdd} 240n {vdd} 241n 0 270n 0 271n {vdd} 300n {vdd} 301n 0)
vlevel_p7 level_p7_source 0 pwl(0 0 210n 0 211n {vdd} 240n {vdd} 241n 0 270n 0 271n {vdd} 300n {vdd} 301n 0)
vlevel_p6 level_p6_source 0 pwl(0 {vdd} 240n {vdd} 241n 0 270n 0 271n {vdd} 300n {vdd} 301n 0)
vlevel_p5 level_p5_source 0 pwl(0 0 210n 0 211n {vdd} 240n {vdd} 241n 0 270n 0 271n {vdd} 300n {vdd} 301n 0)
vlevel_p4 level_p4_source 0 pwl(0 {vdd} 240n {vdd} 241n 0 270n 0 271n {vdd} 300n {vdd} 301n 0)
vlevel_p3 level_p3_source 0 pwl(0 0 210n 0 211n {vdd} 240n {vdd} 241n 0 270n 0 271n {vdd} 300n {vdd} 301n 0)
vlevel_p2 level_p2_source 0 pwl(0 {vdd} 240n {vdd} 241n 0 270n 0 271n {vdd} 300n {vdd} 301n 0)
vlevel_p1 level_p1_source 0 pwl(0 0 210n 0 211n {vdd} 240n {vdd} 241n 0 270n 0 271n {vdd} 300n {vdd} 301n 0)
vlevel_p0 level_p0_source 0 pwl(0 {vdd} 240n {vdd} 241n 0 270n 0 271n {vdd} 300n {vdd} 301n 0)
vlevel_n16 level_n16_source 0 pwl(0 {vdd} 210n {vdd} 211n 0 270n 0 271n {vdd})
vlevel_n15 level_n15_source 0 pwl(0 0 180n 0 181n {vdd} 210n {vdd} 211n 0 270n 0 271n {vdd})
vlevel_n14 level_n14_source 0 pwl(0 {vdd} 210n {vdd} 211n 0 240n 0 241n {vdd} 270n {vdd} 271n 0 300n 0 301n {vdd})
vlevel_n13 level_n13_source 0 pwl(0 0 240n 0 241n {vdd} 270n {vdd} 271n 0 300n 0 301n {vdd})
vlevel_n12 level_n12_source 0 pwl(0 {vdd} 210n {vdd} 211n 0 240n 0 241n {vdd} 270n {vdd} 271n 0 300n 0 301n {vdd})
vlevel_n11 level_n11_source 0 pwl(0 0 240n 0 241n {vdd} 270n {vdd} 271n 0 300n 0 301n {vdd})
vlevel_n10 level_n10_source 0 pwl(0 {vdd} 210n {vdd} 211n 0 240n 0 241n {vdd} 270n {vdd} 271n 0 300n 0 301n {vdd})
vlevel_n9 level_n9_source 0 pwl(0 0 240n 0 241n {vdd} 270n {vdd} 271n 0 300n 0 301n {vdd})
vlevel_n8 level_n8_source 0 pwl(0 {vdd} 210n {vdd} 211n 0 240n 0 241n {vdd} 270n {vdd} 271n 0 300n 0 301n {vdd})
vlevel_n7 level_n7_source 0 pwl(0 0 240n 0 241n {vdd} 270n {vdd} 271n 0 300n 0 301n {vdd})
vlevel_n6 level_n6_source 0 pwl(0 {vdd} 210n {vdd} 211n 0 240n 0 241n {vdd} 270n {vdd} 271n 0 300n 0 301n {vdd})
vlevel_n5 level_n5_source 0 pwl(0 0 240n 0 241n {vdd} 270n {vdd} 271n 0 300n 0 301n {vdd})
vlevel_n4 level_n4_source 0 pwl(0 {vdd} 210n {vdd} 211n 0 240n 0 241n {vdd} 270n {vdd} 271n 0 300n 0 301n {vdd})
vlevel_n3 level_n3_source 0 pwl(0 0 240n 0 241n {vdd} 270n {vdd} 271n 0 300n 0 301n {vdd})
vlevel_n2 level_n2_source 0 pwl(0 {vdd} 210n {vdd} 211n 0 240n 0 241n {vdd} 270n {vdd} 271n 0 300n 0 301n {vdd})
vlevel_n1 level_n1_source 0 pwl(0 0 240n 0 241n {vdd} 270n {vdd} 271n 0 300n 0 301n {vdd})
vlevel_n0 level_n0_source 0 pwl(0 {vdd} 210n {vdd} 211n 0 240n 0 241n {vdd} 270n {vdd} 271n 0 300n 0 301n {vdd})
rlevel_p16 level_p16_source level_p16 50
rlevel_p15 level_p15_source level_p15 50
rlevel_p14 level_p14_source level_p14 50
rlevel_p13 level_p13_source level_p13 50
rlevel_p12 level_p12_source level_p12 50
rlevel_p11 level_p11_source level_p11 50
rlevel_p10 level_p10_source level_p10 50
rlevel_p9 level_p9_source level_p9 50
rlevel_p8 level_p8_source level_p8 50
rlevel_p7 level_p7_source level_p7 50
rlevel_p6 level_p6_source level_p6 50
rlevel_p5 level_p5_source level_p5 50
rlevel_p4 level_p4_source level_p4 50
rlevel_p3 level_p3_source level_p3 50
rlevel_p2 level_p2_source level_p2 50
rlevel_p1 level_p1_source level_p1 50
rlevel_p0 level_p0_source level_p0 50
rlevel_n16 level_n16_source level_n16 50
rlevel_n15 level_n15_source level_n15 50
rlevel_n14 level_n14_source level_n14 50
rlevel_n13 level_n13_source level_n13 50
rlevel_n12 level_n12_source level_n12 50
rlevel_n11 level_n11_source level_n11 50
rlevel_n10 level_n10_source level_n10 50
rlevel_n9 level_n9_source level_n9 50
rlevel_n8 level_n8_source level_n8 50
rlevel_n7 level_n7_source level_n7 50
rlevel_n6 level_n6_source level_n6 50
rlevel_n5 level_n5_source level_n5 50
rlevel_n4 level_n4_source level_n4 50
rlevel_n3 level_n3_source level_n3 50
rlevel_n2 level_n2_source level_n2 50
rlevel_n1 level_n1_source level_n1 50
rlevel_n0 level_n0_source level_n0 50

xadc vinp vinn clk sample enable
+ level_p16 level_p15 level_p14 level_p13 level_p12 level_p11 level_p10 level_p9 level_p8
+ level_p7 level_p6 level_p5 level_p4 level_p3 level_p2 level_p1 level_p0
+ level_n16 level_n15 level_n14 level_n13 level_n12 level_n11 level_n10 level_n9 level_n8
+ level_n7 level_n6 level_n5 level_n4 level_n3 level_n2 level_n1 level_n0
+ q vrefp vrefn vdd 0 albite_adc

.control
save v(xadc.top_p) v(xadc.top_n) v(vrefp_source) v(vrefn_source) v(vinp) v(vinn)
+ v(xadc.xswitch_p.gate) v(xadc.xsubarray.join) v(vdd_source)
tran 0.05n 330n 0 0.2n

* A window past the end of the run averages to 0 with no error. The run must reach beyond the
* last window, or this measure fails and voids the run.
meas tran supply_after_windows find v(vdd_source) at=329.5n
let difference = v(xadc.top_p) - v(xadc.top_n)
let span_nominal = 2 * (v(vrefp_source) - v(vrefn_source)) * 1022 / 1024

* input as sampled, and the held top plates once the sub-arrays have joined them
let input_difference = v(vinp) - v(vinn)
meas tran input_sampled avg input_difference from=150n to=159n
meas tran state_hold avg difference from=177n to=179n

* each state read over the last 2 ns of its 30 ns
meas tran state_msb avg difference from=207n to=209n
meas tran state_0 avg difference from=237n to=239n
meas tran state_511 avg difference from=267n to=269n
meas tran state_512 avg difference from=297n to=299n
meas tran state_1023 avg difference from=327n to=329n
meas tran reference_span find span_nominal at=329n

* the code 0 and code 1023 states are the first and last thresholds, 1022 LSB apart, and the
* code 511 and 512 states the thresholds one LSB either side of the mid-scale transition
let step = (state_0 - state_1023) / 1022
let msb_dnl_lsb = (state_511 - state_512) / step - 2
let dac_gain = (state_0 - state_1023) / reference_span
* The input that balances a state is its DAC step over the sampling attenuation. The sub-arrays
* sample no input, so the attenuation is larger than Ct/(Ct + Cp) and the range is recovered.
let input_attenuation = state_hold / input_sampled
let input_range_v = (state_0 - state_1023) / input_attenuation * 1024 / 1022 / 2

* settling of the MSB step, from the 50% point of the level edge to the last exit from a 1/4 LSB band
let error = abs(difference - state_msb) / step
meas tran settled when error=0.25 fall=last from=180n to=209n
let settle_ns = (settled - 180.5n) * 1e9

* The sub-arrays must join only once the sampling switch is off, or the input charges them too.
* The switch is certainly off once its gate has fallen to its source, the sampled input.
let gate_overdrive = v(xadc.xswitch_p.gate) - v(vinp)
meas tran switch_off when gate_overdrive=0 fall=1 from=160n
let logic_threshold = v(vdd_source)[0] / 2
meas tran join_on when v(xadc.xsubarray.join)=$&logic_threshold rise=1 from=160n
let join_margin_ns = (join_on - switch_off) * 1e9

echo "msb_dnl_lsb = $&msb_dnl_lsb"
echo "join_margin_ns = $&join_margin_ns"
echo "dac_gain = $&dac_gain"
echo "input_attenuation = $&input_attenuation"
echo "input_range_v = $&input_range_v"
echo "settle_ns = $&settle_ns"
echo "supply_after_windows_v = $&supply_after_windows"
.endc

.end
