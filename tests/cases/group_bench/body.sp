V1 a 0 1
Xcell a 0 group_cell
.control
op
print i(v1)
.endc
