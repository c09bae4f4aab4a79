deck that names a missing subcircuit
vdd vdd 0 1.8
xmissing vdd 0 no_such_cell
.control
op
print v(vdd)
.endc
.end
