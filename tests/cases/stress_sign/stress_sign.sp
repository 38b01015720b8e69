xdut c hi stress_sign
vc c 0 1.0
vhi hi 0 0.9
