* cml_load_term at its largest DC load, 4 mA out of each line
xdut a a_n vb vcc 0 cml_load_term
vcc vcc 0 {vdd}
vb vb 0 0
ia a 0 dc 4m
ian a_n 0 dc 4m
