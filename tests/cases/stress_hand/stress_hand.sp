* base held at 1.20 V, collector at 2.5 V
xdut c b 0 stress_hand
vc c 0 2.5
vb b 0 1.2
