xdut a vcc 0 stress_plain
vcc vcc 0 {vdd}
