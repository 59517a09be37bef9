albite converter, one input converted at 2 MS/s, at 250 kS/s and at 2 MS/s again, with the logic co-simulated

.include spice/albite_cdac.spice
.include spice/albite_adc.spice

.param period=31.25n
.param ramp=100n
.param release=150n
.param input=1.2007

* supplies ramp from zero, each through 5 ohm
vsupply vdd_source 0 pwl(0 0 {ramp} {vdd})
vreference_p vrefp_source 0 pwl(0 0 {ramp} {vrefp})
vreference_n vrefn_source 0 pwl(0 0 {ramp} {vrefn})
rsupply vdd_source vdd 5
rreference_p vrefp_source vrefp 5
rreference_n vrefn_source vrefn 5

* clock, 32 MHz through 50 ohm, falling edges at multiples of the period
vclock clk_source 0 pulse(0 {vdd} {period/2 - 100p} 200p 200p {period/2 - 200p} {period})
rclock clk_source clk 50

* One input near positive full scale, where the boosted gate of the P switch droops most over
* the long tracking phase. It is adc_dc's last input, where adc_model's unrounded code lies at
* least 0.3 LSB (0.7 mV) from a transition at tt, ss_cold and ff_hot and agrees with the
* transistor code.
vinput_p vinp_source 0 {vcm + input/2}
vinput_n vinn_source 0 {vcm - input/2}
rinput_p vinp_source vinp 50
rinput_n vinn_source vinn 50

* reset, released while the clock is high
vreset reset_source 0 pwl(0 0 {release} 0 {release + 1n} {vdd})

xadc vinp vinn clk sample enable
+ level_p16 level_p15 level_p14 level_p13 level_p12 level_p11 level_p10 level_p9 level_p8
+ level_p7 level_p6 level_p5 level_p4 level_p3 level_p2 level_p1 level_p0
+ level_n16 level_n15 level_n14 level_n13 level_n12 level_n11 level_n10 level_n9 level_n8
+ level_n7 level_n6 level_n5 level_n4 level_n3 level_n2 level_n1 level_n0
+ q vrefp vrefn vdd 0 albite_adc

* The first conversion samples at falling edge 13 and the logic takes slow at the falling
* edge of its cycle 9 (edge 23), from its second register. Slow rises between edges 18 and 19,
* so seven idle frames follow and the second conversion samples at edge 141. Slow falls between
* edges 146 and 147, inside the second conversion, so the third samples at edge 157.
.param slow_rise=570n slow_fall=4570n
vslow slow_source 0 pwl(0 0 {slow_rise} 0 {slow_rise + 1n} {vdd} {slow_fall} {vdd} {slow_fall + 1n} 0)

* logic, co-simulated; its outputs reach the analog top 3 ns after each falling clock edge,
* the latest arrival that the routed logic is allowed
ainputs [clk reset_source q slow_source] [d_clk d_rst_n d_q d_slow] logic_input
.model logic_input adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* the library's two output ports are both listed most significant bit first
alogic [d_slow d_q d_rst_n d_clk] [d_valid d_data9 d_data8 d_data7 d_data6 d_data5 d_data4 d_data3 d_data2
+ d_data1 d_data0 d_level_n16 d_level_n15 d_level_n14 d_level_n13 d_level_n12 d_level_n11
+ d_level_n10 d_level_n9 d_level_n8 d_level_n7 d_level_n6 d_level_n5 d_level_n4 d_level_n3
+ d_level_n2 d_level_n1 d_level_n0 d_level_p16 d_level_p15 d_level_p14 d_level_p13 d_level_p12
+ d_level_p11 d_level_p10 d_level_p9 d_level_p8 d_level_p7 d_level_p6 d_level_p5 d_level_p4
+ d_level_p3 d_level_p2 d_level_p1 d_level_p0 d_enable d_sample] sar_logic
.model sar_logic d_cosim(simulation="$ROOT/build/cosim/albite_sar_cosim.so" delay=3n)

aoutputs [d_valid d_data9 d_data8 d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0
+ d_level_n16 d_level_n15 d_level_n14 d_level_n13 d_level_n12 d_level_n11 d_level_n10 d_level_n9
+ d_level_n8 d_level_n7 d_level_n6 d_level_n5 d_level_n4 d_level_n3 d_level_n2 d_level_n1 d_level_n0
+ d_level_p16 d_level_p15 d_level_p14 d_level_p13 d_level_p12 d_level_p11 d_level_p10 d_level_p9
+ d_level_p8 d_level_p7 d_level_p6 d_level_p5 d_level_p4 d_level_p3 d_level_p2 d_level_p1 d_level_p0
+ d_enable d_sample] [valid data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 level_n16
+ level_n15 level_n14 level_n13 level_n12 level_n11 level_n10 level_n9 level_n8 level_n7 level_n6
+ level_n5 level_n4 level_n3 level_n2 level_n1 level_n0 level_p16 level_p15 level_p14 level_p13
+ level_p12 level_p11 level_p10 level_p9 level_p8 level_p7 level_p6 level_p5 level_p4 level_p3
+ level_p2 level_p1 level_p0 enable sample] logic_output
.model logic_output dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p)

.control
set num_threads=1
save v(vinp) v(vinn) v(sample) v(valid) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4)
+ v(data3) v(data2) v(data1) v(data0) v(xadc.xswitch_p.gate)
+ i(vsupply) i(vreference_p) i(vreference_n)
tran 0.1n 5.3u 0 1n
let vinp = v(vinp)
let vinn = v(vinn)
let sample = v(sample)
let valid = v(valid)
let d9 = v(data9)
let d8 = v(data8)
let d7 = v(data7)
let d6 = v(data6)
let d5 = v(data5)
let d4 = v(data4)
let d3 = v(data3)
let d2 = v(data2)
let d1 = v(data1)
let d0 = v(data0)
let gate = v(xadc.xswitch_p.gate)
let ivdd = i(vsupply)
let ivrefp = i(vreference_p)
let ivrefn = i(vreference_n)
set wr_singlescale
set wr_vecnames
wrdata adc_rate.txt vinp vinn sample valid d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 gate ivdd ivrefp ivrefn
.endc

.end
