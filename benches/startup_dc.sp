* bandgap zero-current state: operating point, then a DC sweep of VDD from 0 V in 10 mV steps, 2 pF load
Vdd vdd 0 dc {vdd}
Cload vref 0 2p

.control
set num_threads=1
set wr_singlescale
set numdgt=10
* a point that only ngspice's transient fallback reaches stops the sweep with an error
optran 0 1 1 0 10u 0
op
let vref_op = v(vref)
let vdd_op = v(vdd)
set vdd_op = "$&vdd_op"
echo "vref_op_v = $&vref_op"
echo "vdd_op_v = $vdd_op"

* each step starts from the last solution, so a zero-current state is kept. reset drops
* the operating point, from which ngspice would start the first point at 0 V.
reset
dc vdd 0 $vdd_op 0.01
wrdata path.txt v(vref) v(xdut.a) v(xdut.qb) v(xdut.c)
.endc
.end
