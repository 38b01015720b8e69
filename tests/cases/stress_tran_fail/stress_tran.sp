* after 1 ns the B source asks node a for a current that no voltage gives
* (1e3 v^2 + 1 A against at most 1.5 mA through r1), so the transient stops
* with "Timestep too small" after a good op
xdut c b stress_tran
vc c 0 1.5
vb b 0 0.8
r1 c a 1k
b1 a 0 i = time > 1n ? 1e3 * v(a) * v(a) + 1 : v(a) / 1k
.tran 10p 2n
