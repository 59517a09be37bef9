albite ngspice case with a measure past the end of the run
v1 a 0 pwl(0 0 10n {vdd})
r1 a 0 1k
.control
tran 0.1n 10n
meas tran level find v(a) at=5n
meas tran level find v(a) at=50n
echo "value = $&level"
.endc
.end
