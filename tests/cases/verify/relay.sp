* Relay cell whose operating point has no solution while A is high
.subckt relay A Y VDD VSS
r1 VDD Y 1k
b1 Y VSS i = v(A) > 0.6 ? (v(Y) > 0.5 ? 1 : -1) : v(Y) * 1e-9
.ends
