* a termination of known parts: 50 ohm and 5 fF on A, 50 ohm alone on A_N
.subckt known_term A A_N VB VCC VEE
R1 VCC A 50
C1 A VEE 5f
R2 VCC A_N 50
.ends known_term
