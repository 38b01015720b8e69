* steep switch whose operating point only the transient op reaches
* v(a) = 1 V solves it, where the switch takes exactly the 1 mA of r1. With
* two gmin and two source steps (the spice3 ways, given by optran) both
* stepping methods fail on the steep edge.
v1 in 0 2
r1 in a 1k
b1 a 0 i = 2m / (1 + exp(-(v(a) - 1) * 1e4))
c1 a 0 1p
.control
set num_threads=1
optran 1 2 2 100n 10u 0
op
print v(a)
echo ufrez_deck_done
.endc
.end
