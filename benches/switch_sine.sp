albite bootstrap switch, full-scale sine near Nyquist sampled at 2 MS/s

.param frame=500n
.param amplitude=0.573
.param frequency=984375

* supplies and references through 5 ohm
vsupply vdd_source 0 {vdd}
vreference_p vrefp_source 0 {vrefp}
vreference_n vrefn_source 0 {vrefn}
rsupply vdd_source vdd 5
rreference_p vrefp_source vrefp 5
rreference_n vrefn_source vrefn 5

* differential sine of 1.146 V peak (-0.4 dBFS) in bin 63 of 128 at 2 MS/s, through 50 ohm a side
vinput_p vinp_source 0 sin({vcm} {amplitude} {frequency} 0 0 30)
vinput_n vinn_source 0 sin({vcm} {-amplitude} {frequency} 0 0 30)
rinput_p vinp_source vinp 50
rinput_n vinn_source vinn 50

* Sample low for two cycles, then the product's frame of 16 cycles, high for six. Its 50% points
* rise at 62.5 ns and fall at 250 ns plus a multiple of the frame.
vsample sample_source 0 pulse(0 {vdd} 62.4n 0.2n 0.2n 187.3n {frame})
rsample sample_source sample 50

xswitch_p vinp top_p sample vdd 0 albite_bootstrap_switch
xswitch_n vinn top_n sample vdd 0 albite_bootstrap_switch

* The 496 units that sample on each side, their bottom plates at the sampling levels, half at
* vrefp and half at vrefn. Every unit is its own instance, as in the array. Since a unit of weight 4
* moved to the sub-array the array samples on 495, 0.2% less than this load.
.subckt sampling_octet top bottom
xunit0 top bottom sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09
xunit1 top bottom sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09
xunit2 top bottom sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09
xunit3 top bottom sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09
xunit4 top bottom sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09
xunit5 top bottom sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09
xunit6 top bottom sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09
xunit7 top bottom sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09
.ends
.subckt sampling_half top bottom
xoctet0 top bottom sampling_octet
xoctet1 top bottom sampling_octet
xoctet2 top bottom sampling_octet
xoctet3 top bottom sampling_octet
xoctet4 top bottom sampling_octet
xoctet5 top bottom sampling_octet
xoctet6 top bottom sampling_octet
xoctet7 top bottom sampling_octet
xoctet8 top bottom sampling_octet
xoctet9 top bottom sampling_octet
xoctet10 top bottom sampling_octet
xoctet11 top bottom sampling_octet
xoctet12 top bottom sampling_octet
xoctet13 top bottom sampling_octet
xoctet14 top bottom sampling_octet
xoctet15 top bottom sampling_octet
xoctet16 top bottom sampling_octet
xoctet17 top bottom sampling_octet
xoctet18 top bottom sampling_octet
xoctet19 top bottom sampling_octet
xoctet20 top bottom sampling_octet
xoctet21 top bottom sampling_octet
xoctet22 top bottom sampling_octet
xoctet23 top bottom sampling_octet
xoctet24 top bottom sampling_octet
xoctet25 top bottom sampling_octet
xoctet26 top bottom sampling_octet
xoctet27 top bottom sampling_octet
xoctet28 top bottom sampling_octet
xoctet29 top bottom sampling_octet
xoctet30 top bottom sampling_octet
.ends
xhigh_p top_p vrefp sampling_half
xlow_p top_p vrefn sampling_half
xhigh_n top_n vrefp sampling_half
xlow_n top_n vrefn sampling_half

* top-plate parasitics, each side
* 70.8 fF to fixed nodes and 0.96 fF from each unit's top plate to its own bottom plate, from the
* extraction of the drawn array before that move, which now gives 71.1 fF and 0.955 fF
* 8 fF of route that no drawn cell holds, the estimate in spice/albite_adc.spice
* 50 fF for the comparator's 12/0.5 um input pair, its whole gate area at 8.4 fF/um2. The pair
* sits in reset while tracking and shows less, so this bounds it from above.
cfixed_p top_p 0 70.8f
cfixed_n top_n 0 70.8f
cwiring_high_p top_p vrefp 238f
cwiring_low_p top_p vrefn 238f
cwiring_high_n top_n vrefp 238f
cwiring_low_n top_n vrefn 238f
croute_p top_p 0 8f
croute_n top_n 0 8f
ccomparator_p top_p 0 50f
ccomparator_n top_n 0 50f

.control
set num_threads=1
save v(top_p) v(top_n) v(vinp) v(sample) v(vdd_source) v(xswitch_p.gate) v(xswitch_n.gate)
tran 0.05n 65.3u 0 0.1n

* Each held difference is read at the first comparison, half a cycle after sample falls. Three
* start-up frames are dropped, and the 128 that follow make the coherent record.
let difference = v(top_p) - v(top_n)
let overdrive_p = v(xswitch_p.gate) - v(top_p)
let overdrive_n = v(xswitch_n.gate) - v(top_n)
let boost = v(xswitch_p.gate) - v(vinp)
let half_supply = v(vdd_source)[0] / 2
let first = 3
let count = 128
let index = 0
set numdgt=12
echo "" > switch_sine.txt
while index < count
  let falling = 250n + (index + first) * 500n
  let search = falling - 2n
  let read = falling + 15.625n
  let before = falling - 1n

  * A failed meas keeps the previous frame's value, so each edge starts from a time that the
  * post script refuses.
  let sample_fall = -1
  let off_p = -1
  let off_n = -1
  meas tran held find difference at=$&read
  meas tran boost_end find boost at=$&before
  meas tran sample_fall when v(sample)=$&half_supply fall=1 from=$&search
  meas tran off_p when overdrive_p=0 fall=1 from=$&search
  meas tran off_n when overdrive_n=0 fall=1 from=$&search
  let held_v = held
  let boost_v = boost_end
  let gate_fall_p_ns = (off_p - sample_fall) * 1e9
  let gate_fall_n_ns = (off_n - sample_fall) * 1e9
  print index held_v gate_fall_p_ns gate_fall_n_ns boost_v >> switch_sine.txt
  let index = index + 1
end
.endc

.end
