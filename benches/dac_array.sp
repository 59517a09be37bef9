albite capacitor array alone, mid-scale DNL, settling of the largest half and top-plate capacitance

.include spice/albite_cdac.spice
.include spice/albite_cdac_array.spice
.include build/cells/albite_driver.spice

* supplies and references through 5 ohm
vsupply vdd_source 0 {vdd}
vreference_p vrefp_source 0 {vrefp}
vreference_n vrefn_source 0 {vrefn}
rsupply vdd_source vdd 5
rreference_p vrefp_source vrefp 5
rreference_n vrefn_source vrefn 5

* The common mode starts 0.1 V low and steps to vcm at 2 ns while the reset switch is on, so the
* charge it delivers gives the total capacitance of the top plate.
vcommon common_source 0 pwl(0 {vcm - 0.1} 2n {vcm - 0.1} 3n {vcm})
rcommon common_source common 50

* Reset the top plate through a low-threshold transmission gate that opens at 40 ns. A replica
* of the gate, open at its far end, takes the same step, so that its charge can be taken from the
* total and the figure holds the array alone.
vreset reset_source 0 pwl(0 {vdd} 40n {vdd} 41n 0)
vreset_b reset_b_source 0 pwl(0 0 40n 0 41n {vdd})
rreset reset_source reset 50
rreset_b reset_b_source reset_b 50
xreset_n common reset top 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=1
+ ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1
xreset_p common reset_b top vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=1
+ ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1

vreplica replica_source 0 pwl(0 {vcm - 0.1} 2n {vcm - 0.1} 3n {vcm})
rreplica replica_source replica_common 50
xreplica_n replica_common reset replica_top 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=1
+ ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1
xreplica_p replica_common reset_b replica_top vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=1
+ ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1

* bottom-plate levels of one side, each state held for 30 ns from its edge
* 0 ns    sampling state, upper halves and the LSB unit at vrefp
* 50 ns   MSB step, the upper half of weight 8 falls
* 80 ns   code 0
* 110 ns  code 511
* 140 ns  code 512
* 170 ns  code 1023
vlevel16 level16_source 0 pwl(0 {vdd} 50n {vdd} 51n 0 80n 0 81n {vdd} 140n {vdd} 141n 0)
vlevel15 level15_source 0 pwl(0 0 80n 0 81n {vdd} 140n {vdd} 141n 0)
vlevel14 level14_source 0 pwl(0 {vdd} 110n {vdd} 111n 0 140n 0 141n {vdd} 170n {vdd} 171n 0)
vlevel13 level13_source 0 pwl(0 0 80n 0 81n {vdd} 110n {vdd} 111n 0 140n 0 141n {vdd} 170n {vdd} 171n 0)
vlevel12 level12_source 0 pwl(0 {vdd} 110n {vdd} 111n 0 140n 0 141n {vdd} 170n {vdd} 171n 0)
vlevel11 level11_source 0 pwl(0 0 80n 0 81n {vdd} 110n {vdd} 111n 0 140n 0 141n {vdd} 170n {vdd} 171n 0)
vlevel10 level10_source 0 pwl(0 {vdd} 110n {vdd} 111n 0 140n 0 141n {vdd} 170n {vdd} 171n 0)
vlevel9 level9_source 0 pwl(0 0 80n 0 81n {vdd} 110n {vdd} 111n 0 140n 0 141n {vdd} 170n {vdd} 171n 0)
vlevel8 level8_source 0 pwl(0 {vdd} 110n {vdd} 111n 0 140n 0 141n {vdd} 170n {vdd} 171n 0)
vlevel7 level7_source 0 pwl(0 0 80n 0 81n {vdd} 110n {vdd} 111n 0 140n 0 141n {vdd} 170n {vdd} 171n 0)
vlevel6 level6_source 0 pwl(0 {vdd} 110n {vdd} 111n 0 140n 0 141n {vdd} 170n {vdd} 171n 0)
vlevel5 level5_source 0 pwl(0 0 80n 0 81n {vdd} 110n {vdd} 111n 0 140n 0 141n {vdd} 170n {vdd} 171n 0)
vlevel4 level4_source 0 pwl(0 {vdd} 110n {vdd} 111n 0 140n 0 141n {vdd} 170n {vdd} 171n 0)
vlevel3 level3_source 0 pwl(0 0 80n 0 81n {vdd} 110n {vdd} 111n 0 140n 0 141n {vdd} 170n {vdd} 171n 0)
vlevel2 level2_source 0 pwl(0 {vdd} 110n {vdd} 111n 0 140n 0 141n {vdd} 170n {vdd} 171n 0)
vlevel1 level1_source 0 pwl(0 0 80n 0 81n {vdd} 110n {vdd} 111n 0 140n 0 141n {vdd} 170n {vdd} 171n 0)
vlevel0 level0_source 0 pwl(0 {vdd} 110n {vdd} 111n 0 140n 0 141n {vdd} 170n {vdd} 171n 0)
rlevel16 level16_source level16 50
rlevel15 level15_source level15 50
rlevel14 level14_source level14 50
rlevel13 level13_source level13 50
rlevel12 level12_source level12 50
rlevel11 level11_source level11 50
rlevel10 level10_source level10 50
rlevel9 level9_source level9 50
rlevel8 level8_source level8 50
rlevel7 level7_source level7 50
rlevel6 level6_source level6 50
rlevel5 level5_source level5 50
rlevel4 level4_source level4 50
rlevel3 level3_source level3 50
rlevel2 level2_source level2 50
rlevel1 level1_source level1 50
rlevel0 level0_source level0 50

* One side's DAC from the generator, its 69 drivers and the array, so that the array sees the
* edges and on-resistance of the project's own drivers, with top and sub joined as after sampling.
* This configuration lists only the array, so the driver's netlist from make netlists is included.
xdac top top
+ level16 level15 level14 level13 level12 level11 level10 level9 level8
+ level7 level6 level5 level4 level3 level2 level1 level0
+ vrefp vrefn vdd 0 albite_cdac

.control
set num_threads=1
save v(top) i(vcommon) i(vreplica)
tran 0.05n 200n 0 0.2n
let run_end = time[length(time) - 1]

* A failed measure leaves its vector as it was, so each result starts far out of range.
foreach result top_before top_after reset_charge replica_charge state_msb state_0 state_511 state_512 state_1023 settled
  let $result = 1e30
end
let failed = 0

* total top-plate capacitance from the charge of the common-mode step
meas tran top_before find v(top) at=1n
meas tran top_after find v(top) at=39n
meas tran reset_charge integ i(vcommon) from=1n to=39n
meas tran replica_charge integ i(vreplica) from=1n to=39n

* each state read over the last 2 ns of its 30 ns
let edge = 50n
foreach state msb 0 511 512 1023
  let read_from = edge + 27n
  let read_to = edge + 29n
  if read_to > run_end
    echo "dac_array: the window of state $state ends after the run"
    let failed = 1
  end
  meas tran state_$state avg v(top) from=$&read_from to=$&read_to
  let edge = edge + 30n
end

foreach result top_before top_after reset_charge replica_charge state_msb state_0 state_511 state_512 state_1023
  if $result >= 1e30
    echo "dac_array: measure $result failed"
    let failed = 1
  end
end
if failed
  quit 1
end

* The code 0 and code 1023 states are the first and last thresholds, 1022 LSB apart. One side spans
* 511 units, so an LSB here is half a unit and the spread is about 1.4 times the converter's.
let step = (state_0 - state_1023) / 1022
let msb_dnl_lsb = (state_511 - state_512) / step - 2
let top_capacitance_pf = (replica_charge - reset_charge) / (top_after - top_before) * 1e12

* settling of the MSB step, from the 50% point of the level edge to the last exit from a 1/4 LSB band
let error = abs(v(top) - state_msb) / step
meas tran settled when error=0.25 fall=last from=50n to=79n
if settled >= 1e30
  echo "dac_array: measure settled failed"
  quit 1
end
let settle_ns = (settled - 50.5n) * 1e9

echo "msb_dnl_lsb = $&msb_dnl_lsb"
echo "settle_ns = $&settle_ns"
echo "top_capacitance_pf = $&top_capacitance_pf"
.endc

.end
