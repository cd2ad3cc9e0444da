* supply and the cell under test, with its port VA on the node va
Vdd vdd 0 {vdd}
Xdut vdd 0 va loop_port
