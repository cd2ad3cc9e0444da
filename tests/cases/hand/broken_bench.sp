a bench that names a cell no netlist defines
X1 a 0 no_such_cell
.control
op
print v(a)
.endc
.end
