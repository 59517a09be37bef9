albite comparator threshold with its inputs on floating top plates, for the converter model

vsupply supply 0 {vdd}
rsupply supply vdd 5

* One frame a step, 81 steps of 0.1 mV from -5 mV to +3 mV. Each frame tracks the step for two
* cycles of the 32 MHz clock and then holds it on the top plates for the ten comparisons of a
* conversion, so that each comparison's kickback stays on the plates as in the converter.
.param period=31.25n
.param frame={12 * period}
.param steps=81
bstair stair 0 v = max(0, min({steps - 1}, floor((time - 3n) / {frame}) - 1 + min({frame} / 1n * ((time - 3n) / {frame} - floor((time - 3n) / {frame})), 1)))
binp sourcep 0 v = {vcm} + (-0.005 + 0.0001 * v(stair)) / 2
binn sourcen 0 v = {vcm} - (-0.005 + 0.0001 * v(stair)) / 2

* Each top plate holds the 512 units and its parasitics once the sub-array is joined. An ideal
* switch tracks the step, so that no charge injection adds to the threshold.
.param top_plate=5.4p
vtrack track 0 pulse(0 {vdd} 0 100p 100p {2 * period - 200p} {frame})
strack_p sourcep inp track 0 tracking
strack_n sourcen inn track 0 tracking
.model tracking sw(vt={vdd / 2} ron=50 roff=1e14)
ctop_p inp 0 {top_plate}
ctop_n inn 0 {top_plate}

* clock free running, enable high from 3 ns after the end of tracking to 3 ns after the frame
vclock clocksource 0 pulse(0 {vdd} {period/2 - 100p} 200p 200p {period/2 - 200p} {period})
rclock clocksource clk 50
venable enablesource 0 pulse(0 {vdd} {2 * period + 3n} 200p 200p {10 * period - 200p} {frame})
renable enablesource enable 50
cq q 0 5f

xdut inp inn clk enable q vdd 0 albite_comparator

* adc_model.py reads q just before each falling edge of the comparisons
.control
set num_threads=1
save v(q)
tran 10p 30.375u 0 100p
let q = v(q)
set wr_singlescale
set wr_vecnames
wrdata threshold.txt q
.endc

.end
