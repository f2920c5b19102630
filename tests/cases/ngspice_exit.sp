* ngspice quits with status 3
v1 in 0 1
r1 in 0 1k

.control
set num_threads=1
op
quit 3
.endc

.end
