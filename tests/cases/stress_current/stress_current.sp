* the base is driven hard, so the device saturates and takes exactly 4 mA
xdut c b stress_current
ic 0 c dc 4m
vb b 0 0.95
.nodeset v(c)=0.3
