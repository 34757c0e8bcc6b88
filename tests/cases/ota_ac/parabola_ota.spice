.subckt ota vdd vss inp inn out ibias pd
Bout out vss V = v(inp, vss) + 0.8 - 2e4*v(inp, inn)^2
.ends ota
