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

.control
set num_threads=1

* With equal inputs fn and fp fall together from vdd and stall where the control pair takes over.
* The fall is taken as linear, so t_int is twice the time to the midpoint, and the midpoint is the
* operating point of the noise analysis.
save v(supply) v(xdut.clkg) v(xdut.fn) v(xdut.fp)
tran 2p 12n
meas tran supply_v find v(supply) at=1n
let half = supply_v / 2
let common = (v(xdut.fn) + v(xdut.fp)) / 2
meas tran edge when v(xdut.clkg)=$&half rise=1
meas tran stall_early find common at=10n
meas tran stall find common at=11.5n
let hold_v = (supply_v + stall) / 2
meas tran midpoint when common=$&hold_v fall=1
let t_int = 2 * (midpoint - edge)
let integration_ns = t_int * 1e9
echo "integration_ns = $&integration_ns"
if abs(stall - stall_early) < 0.01
  echo "$&t_int" > noise_integration.txt
end
delete all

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
