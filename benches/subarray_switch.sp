albite sub-array switch, break-before-make gaps at both sample edges and the join's delay

* supply through 5 ohm
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 5

* Sample comes through an inverter of kit devices sized like sky130_fd_sc_hd__inv_2, so that its
* edges are a logic cell's. It is low for the first 20 ns (converting, joined), high until 70 ns
* (tracking, shorted) and low again.
vdrive drive 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 70n 0 70.1n {vdd})
xdriver_n sample drive 0 0 sky130_fd_pr__nfet_01v8 W=1.3 L=0.15
xdriver_p sample drive vdd vdd sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15

xdut top_p top_n sub_p sub_n sample vdd 0 albite_subarray_switch

* one side's plates, 495 units on the top plate and 16 on the sub-array, each unit its own instance
* with its bottom plate on vss
.subckt unit_octet top bottom
xunit0 top bottom sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09
xunit1 top bottom sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09
xunit2 top bottom sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09
xunit3 top bottom sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09
xunit4 top bottom sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09
xunit5 top bottom sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09
xunit6 top bottom sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09
xunit7 top bottom sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09
.ends
.subckt plates top sub
xsub0 sub 0 unit_octet
xsub1 sub 0 unit_octet
xtop0 top 0 unit_octet
xtop1 top 0 unit_octet
xtop2 top 0 unit_octet
xtop3 top 0 unit_octet
xtop4 top 0 unit_octet
xtop5 top 0 unit_octet
xtop6 top 0 unit_octet
xtop7 top 0 unit_octet
xtop8 top 0 unit_octet
xtop9 top 0 unit_octet
xtop10 top 0 unit_octet
xtop11 top 0 unit_octet
xtop12 top 0 unit_octet
xtop13 top 0 unit_octet
xtop14 top 0 unit_octet
xtop15 top 0 unit_octet
xtop16 top 0 unit_octet
xtop17 top 0 unit_octet
xtop18 top 0 unit_octet
xtop19 top 0 unit_octet
xtop20 top 0 unit_octet
xtop21 top 0 unit_octet
xtop22 top 0 unit_octet
xtop23 top 0 unit_octet
xtop24 top 0 unit_octet
xtop25 top 0 unit_octet
xtop26 top 0 unit_octet
xtop27 top 0 unit_octet
xtop28 top 0 unit_octet
xtop29 top 0 unit_octet
xtop30 top 0 unit_octet
xtop31 top 0 unit_octet
xtop32 top 0 unit_octet
xtop33 top 0 unit_octet
xtop34 top 0 unit_octet
xtop35 top 0 unit_octet
xtop36 top 0 unit_octet
xtop37 top 0 unit_octet
xtop38 top 0 unit_octet
xtop39 top 0 unit_octet
xtop40 top 0 unit_octet
xtop41 top 0 unit_octet
xtop42 top 0 unit_octet
xtop43 top 0 unit_octet
xtop44 top 0 unit_octet
xtop45 top 0 unit_octet
xtop46 top 0 unit_octet
xtop47 top 0 unit_octet
xtop48 top 0 unit_octet
xtop49 top 0 unit_octet
xtop50 top 0 unit_octet
xtop51 top 0 unit_octet
xtop52 top 0 unit_octet
xtop53 top 0 unit_octet
xtop54 top 0 unit_octet
xtop55 top 0 unit_octet
xtop56 top 0 unit_octet
xtop57 top 0 unit_octet
xtop58 top 0 unit_octet
xtop59 top 0 unit_octet
xtop60 top 0 unit_octet
xtop61_0 top 0 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09
xtop61_1 top 0 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09
xtop61_2 top 0 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09
xtop61_3 top 0 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09
xtop61_4 top 0 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09
xtop61_5 top 0 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09
xtop61_6 top 0 sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09

* The drawn array's extraction gives the top plate 473.1 fF to its units' bottom plates and 71.1 fF
* to vss and the substrate, and the sub-array 15.3 fF to its bottom plates and 1.6 fF to vss and
* the substrate, with 0.45 fF between the two. The bottom plates' shares go
* to vss here with the rest.
* The routes that no drawn cell holds add the analog top's estimates of 8 fF and 3 fF.
cwiring_top top 0 544.2f
cwiring_sub sub 0 16.9f
cwiring_between top sub 0.45f
croute_top top 0 8f
croute_sub sub 0 3f
.ends
xplates_p top_p sub_p plates
xplates_n top_n sub_n plates

* Each side starts with its sub-array joined to its top plate, and the P side 0.3 V above the N
* side, as a conversion leaves them. A short that conducts while the join is on, at either edge,
* draws the two top plates together.
.ic v(top_p)={vcm + 0.15} v(sub_p)={vcm + 0.15} v(top_n)={vcm - 0.15} v(sub_n)={vcm - 0.15}

* Replicas of the gates' devices with drain and source at the common mode and their wells on
* their supplies give each one's threshold at the channel's level, from the operating point.
xthreshold_n common common common 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15
xthreshold_p common common common vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35
vcommon common 0 {vcm}

.control
set num_threads=1
op
let threshold_n = @m.xthreshold_n.msky130_fd_pr__nfet_01v8_lvt[vth]
let threshold_p = abs(@m.xthreshold_p.msky130_fd_pr__pfet_01v8_lvt[vth])
set threshold_n = "$&threshold_n"
set threshold_p = "$&threshold_p"

save v(sample) v(vdd_source) v(common) v(top_p) v(top_n) v(sub_p) v(sub_n)
+ v(xdut.short) v(xdut.short_b) v(xdut.join) v(xdut.join_b)
tran 5p 100n 0 10p

* An nMOS conducts above vcm plus its threshold and a pMOS below vcm less its own. An nMOS
* whose level lies above the supply (ss_cold) never conducts at vcm, so its crossings are left
* out and the pMOS alone sets the gaps. A level within 10 mV of the supply counts as above it,
* since the gates settle just short of the supply.
meas tran supply_v find v(vdd_source) at=1n
meas tran common_v find v(common) at=1n
let level_n = common_v + $threshold_n
let level_p = common_v - $threshold_p
let half = supply_v / 2
let n_conducts = level_n lt supply_v - 0.01

* after sample rises, the later of the join's devices turning off to the earlier of the short's
* turning on
meas tran join_p_off when v(xdut.join_b)=$&level_p rise=1 from=15n
meas tran short_p_on when v(xdut.short_b)=$&level_p fall=1 from=15n
let join_off = join_p_off
let short_on = short_p_on
if n_conducts
  meas tran join_n_off when v(xdut.join)=$&level_n fall=1 from=15n
  meas tran short_n_on when v(xdut.short)=$&level_n rise=1 from=15n
  let join_off = max(join_p_off, join_n_off)
  let short_on = min(short_p_on, short_n_on)
end
let rise_gap_ns = (short_on - join_off) * 1e9

* after sample falls, the later of the short's devices turning off to the earlier of the join's
* turning on
meas tran sample_fall when v(sample)=$&half fall=1 from=65n
meas tran short_p_off when v(xdut.short_b)=$&level_p rise=1 from=65n
meas tran join_p_on when v(xdut.join_b)=$&level_p fall=1 from=65n
let short_off = short_p_off
let join_on = join_p_on
if n_conducts
  meas tran short_n_off when v(xdut.short)=$&level_n fall=1 from=65n
  meas tran join_n_on when v(xdut.join)=$&level_n rise=1 from=65n
  let short_off = max(short_p_off, short_n_off)
  let join_on = min(join_p_on, join_n_on)
end
let fall_gap_ns = (join_on - short_off) * 1e9
let join_delay_ns = (join_on - sample_fall) * 1e9
let nonoverlap_ns = min(rise_gap_ns, fall_gap_ns)

* The top plates' difference once the sub-arrays have joined again, against the one before the
* first edge. Sharing with the sub-arrays alone keeps about 0.97 of it, and a short that conducts
* with the join on takes more.
let difference = v(top_p) - v(top_n)
meas tran difference_start find difference at=19n
meas tran difference_end find difference at=99n
let difference_kept = difference_end / difference_start

echo "threshold_n_v = $threshold_n"
echo "threshold_p_v = $threshold_p"
echo "rise_gap_ns = $&rise_gap_ns"
echo "fall_gap_ns = $&fall_gap_ns"
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "join_delay_ns = $&join_delay_ns"
echo "difference_kept = $&difference_kept"
.endc

.end
