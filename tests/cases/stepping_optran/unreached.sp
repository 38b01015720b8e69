* steep switch of optran.sp with the transient op deselected (step 0)
v1 in 0 2
r1 in a 1k
b1 a 0 i = 2m / (1 + exp(-(v(a) - 1) * 1e4))
c1 a 0 1p
.control
set num_threads=1
optran 1 2 2 0 10u 0
op
print v(a)
echo ufrez_deck_done
.endc
.end
