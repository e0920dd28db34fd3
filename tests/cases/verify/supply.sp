* Resistor cells without an output or without an input
.subckt bleeder SHORT VDD VSS
r1 VDD VSS 1meg
r2 SHORT VSS 10meg
.ends
.subckt tiehi Y VDD VSS
r1 VDD Y 1k
r2 Y VSS 1meg
.ends
.subckt decap VDD VSS
r1 VDD VSS 2meg
.ends
