* cml_load_term: differential resistance

xdut a a_n vb vcc 0 cml_load_term
vcc vcc 0 {vdd}
vb vb 0 0

* 1 mA around the pair, nothing into the common mode
iin a a_n dc 1m

.control
op
let rdiff_ohm = (v(a_n) - v(a)) / 1m
print rdiff_ohm
.endc
.end
