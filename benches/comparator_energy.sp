albite comparator energy per decision

vsupply supply 0 {vdd}
rsupply supply vdd 5

* +1 mV and -1 mV on alternate cycles, switched while the clock is low
vinp sourcep 0 pulse({vcm+0.0005} {vcm-0.0005} 33n 1n 1n 30.25n 62.5n)
vinn sourcen 0 pulse({vcm-0.0005} {vcm+0.0005} 33n 1n 1n 30.25n 62.5n)
rinp sourcep inp 50
rinn sourcen inn 50
xloadp inp 0 sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6
xloadn inn 0 sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6

vclock clocksource 0 pulse(0 {vdd} 15.625n 200p 200p 15.425n 31.25n)
rclock clocksource clk 50
venable enablesource 0 {vdd}
renable enablesource enable 50
cq q 0 5f

xdut inp inn clk enable q vdd 0 albite_comparator

.control
set num_threads=1
save v(clk) v(q) v(supply) i(vsupply)
tran 5p 580n

meas tran supply_v find v(supply) at=1n
let half = supply_v / 2

* the first decision starts from an unsettled latch, so the window opens one cycle later
meas tran start when v(clk)=$&half rise=2
meas tran stop when v(clk)=$&half rise=18
meas tran charge integ i(vsupply) from=$&start to=$&stop
meas tran toggles_high when v(q)=$&half rise=8 td=$&start
meas tran toggles_low when v(q)=$&half fall=8 td=$&start

let decisions = 16
let energy_pj = -charge * supply_v / decisions * 1e12
let supply_ua = -charge / (stop - start) * 1e6
if toggles_high < stop
  if toggles_low < stop
    echo "energy_pj = $&energy_pj"
  end
end
echo "supply_ua = $&supply_ua"
.endc

.end
