* two sources in parallel: no operating point, and the transient op fails too
v1 a 0 1
v2 a 0 2
r1 a 0 1k
.control
set num_threads=1
op
print v(a)
echo ufrez_deck_done
.endc
.end
