albite comparator input-referred noise, estimated from .noise

* ngspice has no periodic noise analysis, so this is an estimate. The first stage is held at its
* mid-integration point, the fn - fp density from .noise is referred to v(inp) - v(inn) by the .ac
* gain, and comparator_noise.py integrates it over 1/(2 t_int), with t_int from the transient below.

vsupply supply 0 {vdd}
rsupply supply vdd 5

vinp sourcep 0 dc {vcm} ac 0.5
vinn sourcen 0 dc {vcm} ac 0.5 180
rinp sourcep inp 50
rinn sourcen inn 50
xloadp inp 0 sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6
xloadn inn 0 sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6

vclock clocksource clockhold pulse(0 {vdd} 2n 200p 200p 15.425n 31.25n)
vclockhold clockhold 0 0
rclock clocksource clk 50
venable enablesource 0 {vdd}
renable enablesource enable 50
cq q 0 5f

xdut inp inn clk enable q vdd 0 albite_comparator

* Hold fn and fp through inductors that are shorts at DC and open in the noise band. The level starts
* at the precharge level, so the transient is undisturbed, and is moved to the mid-integration level.
vhold holdlevel 0 {vdd}
lholdn holdlevel xdut.fn 1k
lholdp holdlevel xdut.fp 1k

* Tie fn to fp for the transient, so that the drawn layout's small asymmetry cannot regenerate and
* part them before the common fall ends. The tie opens for the noise analysis.
rtie xdut.fn xdut.fp 1

.control
set num_threads=1

* With equal inputs fn and fp fall together from vdd, may undershoot, and rest at the balance where
* the control pair takes over, and only later part by regenerating their own noise. The fall ends
* where its slope has eased to 10 mV/ns, and the balance is read half the fall's duration later,
* once an undershoot has recovered. The fall is taken as linear, so t_int is twice the time to the
* midpoint, and the midpoint is the operating point of the noise analysis.
save v(supply) v(xdut.clkg) v(xdut.fn) v(xdut.fp)
tran 2p 12n
meas tran supply_v find v(supply) at=1n
let half = supply_v / 2
let common = (v(xdut.fn) + v(xdut.fp)) / 2
let apart = abs(v(xdut.fn) - v(xdut.fp))
let slope = deriv(common)
meas tran edge when v(xdut.clkg)=$&half rise=1

* The clock edge first kicks fn and fp upward, so the search for the end of the fall starts once
* the common mode has fallen a tenth of the supply.
let falling_v = 0.9 * supply_v
meas tran falling when common=$&falling_v fall=1 from=$&edge
meas tran fall_end when slope=-1e7 rise=1 from=$&falling
let balance_time = fall_end + (fall_end - edge) / 2
meas tran stall find common at=$&balance_time
meas tran stall_apart find apart at=$&balance_time
let hold_v = (supply_v + stall) / 2
meas tran midpoint when common=$&hold_v fall=1
let t_int = 2 * (midpoint - edge)
let integration_ns = t_int * 1e9
echo "integration_ns = $&integration_ns"

* comparator_noise.py accepts the balance only if fn and fp were still together when it was read,
* and the common mode still holds it a whole fall's duration after the fall ended
let later = fall_end + (fall_end - edge)
meas tran stall_later find common at=$&later
echo "t_int = $&t_int" > noise_integration.txt
echo "stall_v = $&stall" >> noise_integration.txt
echo "stall_later_v = $&stall_later" >> noise_integration.txt
echo "apart_v = $&stall_apart" >> noise_integration.txt
delete all
alter rtie 1e15

* noise and gain with the clock high and fn, fp held at the mid-integration level
alter vhold dc = hold_v
alter vclockhold dc = supply_v
op
ac dec 20 1e6 1e11
let gain = mag((v(xdut.fn) - v(xdut.fp)) / (v(inp) - v(inn)))
wrdata noise_gain.txt gain
noise v(xdut.fn, xdut.fp) vinp dec 20 1e6 1e11
setplot noise1
wrdata noise_output.txt onoise_spectrum
.endc

.end
