albite ngspice case, dac_dnl's windows on a run that stops at 300n
vsupply vdd_source 0 1.8
rsupply vdd_source vdd 5
rload vdd 0 1k
vstate state 0 pwl(0 0 180n 0 181n 1 300n 1 301n 2)
rstate state 0 1k
.control
tran 0.05n 300n 0 0.2n

meas tran supply_after_windows find v(vdd_source) at=329.5n
meas tran state_512 avg v(state) from=297n to=299n
meas tran state_1023 avg v(state) from=327n to=329n
echo "state_512 = $&state_512"
echo "state_1023 = $&state_1023"
echo "supply_after_windows_v = $&supply_after_windows"
.endc
.end
