* albite analog top: sampling switches, both DAC sides and the comparator

.subckt albite_adc vinp vinn clk sample enable
+ level_p16 level_p15 level_p14 level_p13 level_p12 level_p11 level_p10 level_p9 level_p8
+ level_p7 level_p6 level_p5 level_p4 level_p3 level_p2 level_p1 level_p0
+ level_n16 level_n15 level_n14 level_n13 level_n12 level_n11 level_n10 level_n9 level_n8
+ level_n7 level_n6 level_n5 level_n4 level_n3 level_n2 level_n1 level_n0
+ q vrefp vrefn vdd vss

* sampling switches
xswitch_p vinp top_p sample vdd vss albite_bootstrap_switch
xswitch_n vinn top_n sample vdd vss albite_bootstrap_switch

* dac sides, each with a sub-array that samples no input
xdac_p top_p sub_p
+ level_p16 level_p15 level_p14 level_p13 level_p12 level_p11 level_p10 level_p9 level_p8
+ level_p7 level_p6 level_p5 level_p4 level_p3 level_p2 level_p1 level_p0
+ vrefp vrefn vdd vss albite_cdac
xdac_n top_n sub_n
+ level_n16 level_n15 level_n14 level_n13 level_n12 level_n11 level_n10 level_n9 level_n8
+ level_n7 level_n6 level_n5 level_n4 level_n3 level_n2 level_n1 level_n0
+ vrefp vrefn vdd vss albite_cdac

* The sub-arrays (weights 3, 2 and 1, the LSB unit and one unit of weight 4, 16 units) are shorted
* together while tracking and joined to the top plates once the sampling switches are open, so the
* input is sampled on 495 units plus the parasitics while all 511 units switch. This recovers the full
* scale that the top-plate parasitics take away and leaves about 2 LSB beyond 1.2 V for offset.
xsubarray top_p top_n sub_p sub_n sample vdd vss albite_subarray_switch

xcomparator top_p top_n clk enable q vdd vss albite_comparator

* Routes that no drawn cell holds, at 0.08 fF/um. The arrays sit above and below the comparator,
* mirrored, with their drivers and sub-array ports facing it. The top plate crosses its array on
* metal 5 over its own straps and reaches the comparator, the switch's drain and the join, about
* 100 um, and the sub-array leaves the array's centre between the drivers, about 30 um.
croute_top_p top_p vss 8f
croute_top_n top_n vss 8f
croute_sub_p sub_p vss 3f
croute_sub_n sub_n vss 3f

.ends
