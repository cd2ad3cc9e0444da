.subckt group_cell A B
R1 A B 1k
.ends group_cell
