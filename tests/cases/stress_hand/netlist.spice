* stress_hand: one npn13G2 with an ideal 200 ohm emitter resistor
.subckt stress_hand C B VEE
XQ1 C B E VEE npn13G2 Nx=2
R1 E VEE 200
.ends stress_hand
