* supply and the cell under test
Vdd vdd 0 {vdd}
Xdut vdd 0 loop_inverted
