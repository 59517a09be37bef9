albite bottom-plate driver, settling of one octet from a logic edge

* supply and references through 5 ohm
vsupply vdd_source 0 {vdd}
vreference_p vrefp_source 0 {vrefp}
vreference_n vrefn_source 0 {vrefn}
vcommon vcm 0 {vcm}
rsupply vdd_source vdd 5
rreference_p vrefp_source vrefp 5
rreference_n vrefn_source vrefn 5

* The logic output is an inverter sized like the output stage of sky130_fd_sc_hd__dfrtp_2, the
* smallest register whose maximum load in the flow's slow Liberty covers a level port. It drives
* the 0.5 mm of met3 that every output to the analog top runs across the DAC (SAR logic, Place
* and route).
* The register side switches at 2 ns and 22 ns, so the driver's input rises first.
vregister register 0 pulse({vdd} 0 2n 100p 100p 19.9n 40n)
xlogic_p1 logic register vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
xlogic_p2 logic register vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
xlogic_n1 logic register 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xlogic_n2 logic register 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
cwire logic 0 107.5f
vinput logic in 0

xdut in out vrefp vrefn vdd 0 albite_driver

* one octet as the array draws it, top plates held at vcm
vload out bottom 0
xunit0 vcm bottom sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09
xunit1 vcm bottom sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09
xunit2 vcm bottom sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09
xunit3 vcm bottom sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09
xunit4 vcm bottom sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09
xunit5 vcm bottom sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09
xunit6 vcm bottom sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09
xunit7 vcm bottom sky130_fd_pr__cap_mim_m3_1 W=2.09 L=2.09

* The strip is bottom16_2 of the drawn array's extraction, one of the octets with the most
* wiring, 21.58 fF to fixed nodes in all. 7.65 fF reach the top plate and 13.93 fF the
* substrate, vss and the two neighbouring octets' bottom plates, which are held here.
cstrip_top bottom vcm 7.65f
cstrip_fixed bottom 0 13.93f

.control
set num_threads=1
save v(in) v(out) v(vrefp) v(vrefn) v(vdd_source) i(vreference_p) i(vload) i(vinput)
tran 5p 42n 0 5p

let half = v(vdd_source)[0] / 2
meas tran input_rise when v(in)=$&half rise=1
meas tran input_fall when v(in)=$&half fall=1
let rise_end = 22n
let fall_end = 42n

* Settling ends at the last 1 mV crossing. An output that is outside 1 mV at the end of its
* window, or never crosses, takes the rest of the window, so it fails the row instead of voiding
* the run. ngspice keeps a vector's value when a measure fails, so each one starts at its end.
let error_rise = abs(v(out) - v(vrefp))
let error_fall = abs(v(out) - v(vrefn))
let settle_rise = rise_end
meas tran settle_rise when error_rise=1m cross=last from=$&input_rise to=$&rise_end
meas tran error_rise_end find error_rise at=$&rise_end
if error_rise_end > 1m
  let settle_rise = rise_end
end
let settle_fall = fall_end
meas tran settle_fall when error_fall=1m cross=last from=$&input_fall to=$&fall_end
meas tran error_fall_end find error_fall at=$&fall_end
if error_fall_end > 1m
  let settle_fall = fall_end
end
let rise_ns = (settle_rise - input_rise) * 1e9
let fall_ns = (settle_fall - input_fall) * 1e9
let worse_ns = rise_ns
if fall_ns > rise_ns
  let worse_ns = fall_ns
end
echo "driver_settle_rise_ns = $&rise_ns"
echo "driver_settle_fall_ns = $&fall_ns"
echo "driver_settle_ns = $&worse_ns"

* charges of the rising edge
* The input's load is the charge that the input draws over its rising edge divided by the step,
* which at tt is the 0 to 1.8 V step of SAR logic, Place and route.
meas tran vrefp_charge integ i(vreference_p) from=1n to=$&rise_end
meas tran octet_charge integ i(vload) from=1n to=$&rise_end
meas tran input_charge integ i(vinput) from=1n to=$&rise_end
let vrefp_fc = -vrefp_charge * 1e15
let octet_fc = octet_charge * 1e15
let input_ff = input_charge / v(vdd_source)[0] * 1e15
echo "vrefp_charge_fc = $&vrefp_fc"
echo "octet_charge_fc = $&octet_fc"
echo "input_load_ff = $&input_ff"
.endc

.end
