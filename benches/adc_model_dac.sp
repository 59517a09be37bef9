albite capacitive DAC, sampling gain and every weight's step for the converter model

.include spice/albite_cdac.spice
.include spice/albite_adc.spice

* supplies through 5 ohm
vsupply vdd_source 0 {vdd}
vreference_p vrefp_source 0 {vrefp}
vreference_n vrefn_source 0 {vrefn}
rsupply vdd_source vdd 5
rreference_p vrefp_source vrefp 5
rreference_n vrefn_source vrefn 5

* +1 V differential for the first sample and -1 V for the second, through 50 ohm
.param sampled=1.0
vinput_p vinp_source 0 pwl(0 {vcm + sampled/2} 360n {vcm + sampled/2} 361n {vcm - sampled/2})
vinput_n vinn_source 0 pwl(0 {vcm - sampled/2} 360n {vcm - sampled/2} 361n {vcm + sampled/2})
rinput_p vinp_source vinp 50
rinput_n vinn_source vinn 50

* comparator idle, clock and enable held low
vclock clk_source 0 0
rclock clk_source clk 50
venable enable_source 0 0
renable enable_source enable 50

* bootstrap capacitors charge for 60 ns, then two samples of 100 ns tracking
* sample switches in 0.2 ns, as the logic's outputs do in the converter benches, because at ss_cold
* the sampled offset follows the edge (0.96 mV with 1 ns edges, 0.72 mV with 0.2 ns)
vsample sample_source 0 pwl(0 0 60n 0 60.2n {vdd} 160n {vdd} 160.2n 0 360n 0 360.2n {vdd} 460n {vdd} 460.2n 0)
rsample sample_source sample 50

* After the first sample every weight from 8 down to 1 and then the lsb unit takes a decision of 1,
* one each 20 ns from 180 ns, and after the second sample a decision of 0, from 480 ns. The levels
* return to sampling at 360 ns.
vlevel_p16 level_p16_source 0 pwl(0 {vdd} 180n {vdd} 181n 0 360n 0 361n {vdd})
vlevel_p15 level_p15_source 0 pwl(0 0 480n 0 481n {vdd})
vlevel_p14 level_p14_source 0 pwl(0 {vdd} 200n {vdd} 201n 0 360n 0 361n {vdd})
vlevel_p13 level_p13_source 0 pwl(0 0 500n 0 501n {vdd})
vlevel_p12 level_p12_source 0 pwl(0 {vdd} 220n {vdd} 221n 0 360n 0 361n {vdd})
vlevel_p11 level_p11_source 0 pwl(0 0 520n 0 521n {vdd})
vlevel_p10 level_p10_source 0 pwl(0 {vdd} 240n {vdd} 241n 0 360n 0 361n {vdd})
vlevel_p9 level_p9_source 0 pwl(0 0 540n 0 541n {vdd})
vlevel_p8 level_p8_source 0 pwl(0 {vdd} 260n {vdd} 261n 0 360n 0 361n {vdd})
vlevel_p7 level_p7_source 0 pwl(0 0 560n 0 561n {vdd})
vlevel_p6 level_p6_source 0 pwl(0 {vdd} 280n {vdd} 281n 0 360n 0 361n {vdd})
vlevel_p5 level_p5_source 0 pwl(0 0 580n 0 581n {vdd})
vlevel_p4 level_p4_source 0 pwl(0 {vdd} 300n {vdd} 301n 0 360n 0 361n {vdd})
vlevel_p3 level_p3_source 0 pwl(0 0 600n 0 601n {vdd})
vlevel_p2 level_p2_source 0 pwl(0 {vdd} 320n {vdd} 321n 0 360n 0 361n {vdd})
vlevel_p1 level_p1_source 0 pwl(0 0 620n 0 621n {vdd})
vlevel_p0 level_p0_source 0 pwl(0 {vdd} 340n {vdd} 341n 0 360n 0 361n {vdd})
vlevel_n16 level_n16_source 0 pwl(0 {vdd} 480n {vdd} 481n 0)
vlevel_n15 level_n15_source 0 pwl(0 0 180n 0 181n {vdd} 360n {vdd} 361n 0)
vlevel_n14 level_n14_source 0 pwl(0 {vdd} 500n {vdd} 501n 0)
vlevel_n13 level_n13_source 0 pwl(0 0 200n 0 201n {vdd} 360n {vdd} 361n 0)
vlevel_n12 level_n12_source 0 pwl(0 {vdd} 520n {vdd} 521n 0)
vlevel_n11 level_n11_source 0 pwl(0 0 220n 0 221n {vdd} 360n {vdd} 361n 0)
vlevel_n10 level_n10_source 0 pwl(0 {vdd} 540n {vdd} 541n 0)
vlevel_n9 level_n9_source 0 pwl(0 0 240n 0 241n {vdd} 360n {vdd} 361n 0)
vlevel_n8 level_n8_source 0 pwl(0 {vdd} 560n {vdd} 561n 0)
vlevel_n7 level_n7_source 0 pwl(0 0 260n 0 261n {vdd} 360n {vdd} 361n 0)
vlevel_n6 level_n6_source 0 pwl(0 {vdd} 580n {vdd} 581n 0)
vlevel_n5 level_n5_source 0 pwl(0 0 280n 0 281n {vdd} 360n {vdd} 361n 0)
vlevel_n4 level_n4_source 0 pwl(0 {vdd} 600n {vdd} 601n 0)
vlevel_n3 level_n3_source 0 pwl(0 0 300n 0 301n {vdd} 360n {vdd} 361n 0)
vlevel_n2 level_n2_source 0 pwl(0 {vdd} 620n {vdd} 621n 0)
vlevel_n1 level_n1_source 0 pwl(0 0 320n 0 321n {vdd} 360n {vdd} 361n 0)
vlevel_n0 level_n0_source 0 pwl(0 {vdd} 640n {vdd} 641n 0)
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

* one unit on its own, charged by a 0.1 V/ns ramp, for its capacitance at this corner
vunit unit_plate 0 pwl(0 0 10n 0 20n 1)
xunit unit_plate 0 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09 MF=1

.control
set num_threads=1
save v(xadc.top_p) v(xadc.top_n) v(vinp) v(vinn) i(vunit)
tran 0.05n 660n 0 0.2n

* A window past the end of the run averages to 0 with no error. The run must reach beyond the
* last window, or this measure fails and the bench with it.
meas tran input_after_windows find v(vinp) at=659.5n
let difference = v(xadc.top_p) - v(xadc.top_n)
let input_difference = v(vinp) - v(vinn)

* inputs as tracked, and the held differences once the sub-arrays have joined the top plates
meas tran input_first avg input_difference from=150n to=159n
meas tran input_second avg input_difference from=450n to=459n
meas tran hold_first avg difference from=176n to=179n
meas tran hold_second avg difference from=476n to=479n
echo "input_first_v = $&input_first"
echo "input_second_v = $&input_second"
echo "hold_first_v = $&hold_first"
echo "hold_second_v = $&hold_second"

* each state read over the last 3 ns of its 20 ns
let step = 0
while step < 9
  let start = 196n + 20n * step
  let stop = start + 3n
  meas tran after_one avg difference from=$&start to=$&stop
  let start = start + 300n
  let stop = stop + 300n
  meas tran after_zero avg difference from=$&start to=$&stop
  echo "after_one_$&step = $&after_one"
  echo "after_zero_$&step = $&after_zero"
  let step = step + 1
end

meas tran unit_current avg i(vunit) from=12n to=18n
let unit_f = abs(unit_current) * 10n
echo "unit_f = $&unit_f"
echo "input_after_windows_v = $&input_after_windows"
.endc

.end
