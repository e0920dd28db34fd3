* Three-state buffer: Z follows A while EN_B is low, and floats between two 1G resistors while EN_B is high
.subckt tbuf A EN_B Z VDD VSS
r1 VDD Z 1g
r2 Z VSS 1g
b1 Z VSS i = v(EN_B) < 0.6 ? (v(Z) - v(A)) * 1e-3 : 0
.ends
