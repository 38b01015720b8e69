* stress_plain: a divider with no npn13G2
.subckt stress_plain A VCC VEE
R1 VCC A 1k
R2 A VEE 1k
.ends stress_plain
