* bandgap start-up transient: operating point, then a 10 us supply ramp from all nodes at zero, 2 pF load
Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Cload vref 0 2p

.control
set num_threads=1
* an operating point that only ngspice's transient fallback reaches fails the run
optran 0 1 1 0 10u 0
op
let vref_op = v(vref)
set vref_op = "$&vref_op"
let vce_a = v(xdut.a)
let vce_b = v(xdut.qb)
let vce_c = v(xdut.c)
let vce_op = (vce_a + vce_b + abs(vce_a - vce_b)) / 2
let vce_bypass = (v(vref) - v(xdut.c))
let vce_op = (vce_op + vce_c + abs(vce_op - vce_c)) / 2
let vce_op = (vce_op + vce_bypass + abs(vce_op - vce_bypass)) / 2
set vce_op = "$&vce_op"
set vr2_op = "$&vce_bypass"

* ramp from all nodes at zero
tran 20n 200u uic
let outside = abs(v(vref) - $vref_op) gt 0.01 * $vref_op
let t_settle = vecmax(outside * time) * 1e6
let vce_a = vecmax(v(xdut.a))
let vce_b = vecmax(v(xdut.qb))
let vce_c = vecmax(v(xdut.c))
let vce_tran = (vce_a + vce_b + abs(vce_a - vce_b)) / 2
let vce_bypass = vecmax(v(vref) - v(xdut.c))
let vce_tran = (vce_tran + vce_c + abs(vce_tran - vce_c)) / 2
let vce_tran = (vce_tran + vce_bypass + abs(vce_tran - vce_bypass)) / 2
let vce = ($vce_op + vce_tran + abs($vce_op - vce_tran)) / 2

* leg C's largest current in the ramp as a multiple of its operating one, from I x R2
let overshoot = vce_bypass / $vr2_op
echo "vref_op_v = $vref_op"
echo "t_settle_us = $&t_settle"
echo "vce_ramp_v = $&vce"
echo "leg_c_overshoot = $&overshoot"
.endc
.end
