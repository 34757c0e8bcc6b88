.subckt ota vdd vss inp inn out ibias pd
Bout out vss V = v(inp, vss) - 1.5*tanh(200*v(inp, inn))
.ends ota
