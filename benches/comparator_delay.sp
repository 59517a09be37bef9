albite comparator decision time at 1 mV, both signs

vsupply supply 0 {vdd}
rsupply supply vdd 5

* -1 mV, then +1 mV, then -1 mV, so q toggles on both measured decisions
vinp sourcep 0 pwl(0 {vcm-0.0005} 33n {vcm-0.0005} 34n {vcm+0.0005} 64n {vcm+0.0005} 65n {vcm-0.0005})
vinn sourcen 0 pwl(0 {vcm+0.0005} 33n {vcm+0.0005} 34n {vcm-0.0005} 64n {vcm-0.0005} 65n {vcm+0.0005})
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
save v(clk) v(q) v(supply) v(xdut.fn) v(xdut.fp)
tran 5p 95n

meas tran supply_v find v(supply) at=1n
let half = supply_v / 2

* A decision that has not come when the clock falls is taken to come then, the rest of the half
* period, so a comparator that never decides fails the row instead of voiding the run. ngspice keeps
* a vector's value when a measure fails, so each decision starts at the falling edge. The last
* crossing counts, and q must still hold it at the falling edge where the logic reads it.

* positive decision, fp loses
meas tran rise_clock when v(clk)=$&half rise=2
meas tran fall_clock when v(clk)=$&half fall=2
let rise_q = fall_clock
meas tran rise_q when v(q)=$&half rise=last from=$&rise_clock to=$&fall_clock
meas tran q_positive find v(q) at=$&fall_clock
if q_positive < half
  let rise_q = fall_clock
end
meas tran fp_min min v(xdut.fp) from=$&rise_clock to=$&fall_clock
meas tran fp_end find v(xdut.fp) at=$&fall_clock

* negative decision, fn loses
meas tran rise_clock2 when v(clk)=$&half rise=3
meas tran fall_clock2 when v(clk)=$&half fall=3
let fall_q = fall_clock2
meas tran fall_q when v(q)=$&half fall=last from=$&rise_clock2 to=$&fall_clock2
meas tran q_negative find v(q) at=$&fall_clock2
if q_negative > half
  let fall_q = fall_clock2
end
meas tran fn_min min v(xdut.fn) from=$&rise_clock2 to=$&fall_clock2
meas tran fn_end find v(xdut.fn) at=$&fall_clock2

* Both signs are printed whatever they measure, so a decision that lands late still fails the row.
let positive_ns = (rise_q - rise_clock) * 1e9
let negative_ns = (fall_q - rise_clock2) * 1e9
echo "decision_ns = $&positive_ns"
echo "decision_ns = $&negative_ns"
let positive_recovery = fp_end - fp_min
let negative_recovery = fn_end - fn_min
echo "recovery_v = $&positive_recovery"
echo "recovery_v = $&negative_recovery"

* waveforms for the datasheet's plot
let fn = v(xdut.fn)
let fp = v(xdut.fp)
let clock = v(clk)
let decision = v(q)
set wr_singlescale
set wr_vecnames
wrdata comparator_delay.txt clock fn fp decision
.endc

.end
