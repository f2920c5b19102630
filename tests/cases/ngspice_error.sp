* measurement that cannot succeed
v1 in 0 1
r1 in out 1k
r2 out 0 1k
.tran 1n 10n
.meas tran t_cross when v(out)=5

.control
set num_threads=1
run
.endc

.end
