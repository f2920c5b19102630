* bandgap startup bench: operating point, 10 us supply ramp from zero, DC sweep of VDD from 0 V, 2 pF load
Xdut vdd 0 vref bandgap
Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Cload vref 0 2p

.control
set num_threads=1
op
let vref_op = v(vref)
let vdd_op = v(vdd)
set vref_op = "$&vref_op"
set vdd_op = "$&vdd_op"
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
set vce_tran = "$&vce_tran"

* leg C's largest current in the ramp as a multiple of its operating one, from I x R2
let overshoot = vce_bypass / $vr2_op
set overshoot = "$&overshoot"
set t_settle = "$&t_settle"

* each step starts from the last solution, so a zero-current state is kept.
* reset drops the transient's last state, from which ngspice would start the
* first point at 0 V and land on a false solution
reset
dc vdd 0 $vdd_op 0.01
let last = length(v(vref)) - 1
let zero_state = abs(v(vref)[last] - $vref_op) / $vref_op * 100
let vce_a = vecmax(v(xdut.a))
let vce_b = vecmax(v(xdut.qb))
let vce_c = vecmax(v(xdut.c))
let vce_dc = (vce_a + vce_b + abs(vce_a - vce_b)) / 2
let vce_bypass = vecmax(v(vref) - v(xdut.c))
let vce_dc = (vce_dc + vce_c + abs(vce_dc - vce_c)) / 2
let vce_dc = (vce_dc + vce_bypass + abs(vce_dc - vce_bypass)) / 2

let vce = ($vce_op + $vce_tran + abs($vce_op - $vce_tran)) / 2
let vce = (vce + vce_dc + abs(vce - vce_dc)) / 2
echo "vref_op_v = $vref_op"
echo "t_settle_us = $t_settle"
echo "zero_state_error_pct = $&zero_state"
echo "vce_max_v = $&vce"
echo "leg_c_overshoot = $overshoot"
.endc
.end
