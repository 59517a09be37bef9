albite ngspice error case
r1 a 0 1k
xmissing a 0 no_such_cell
.control
op
echo "value = 1"
.endc
.end
