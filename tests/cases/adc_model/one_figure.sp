albite ngspice case with one figure
v1 a 0 {vdd}
r1 a 0 1k
.control
op
echo "value = $&v(a)"
.endc
.end
