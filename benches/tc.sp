* bandgap tc bench: VREF from -40 C to 125 C, 2 pF load
Xdut vdd 0 vref bandgap
Vdd vdd 0 {vdd}
Cload vref 0 2p

* up to 500 Newton iterations at each point of the sweep before ngspice turns to gmin stepping
* (default 50). On one extraction of the GDS of dc6dd22 (a clean clone of c990656) the point at
* -38 C at slow_hot_low hit a singular matrix within 50, gmin and source stepping failed, and the
* transient fallback sent the sweep onto a false path that the guard refused; with 500 the same
* deck converged on the true curve (doc/dc_paths.md). Only this deck sets it: in the startup
* bench's path from 0 V, itl2=1000 left the path at tt unfinished after 17 minutes
.option itl2=500

.control
set num_threads=1
dc temp -40 125 1
meas dc vref_27_v find v(vref) at=27
let vref_max = vecmax(v(vref))
let vref_min = vecmin(v(vref))
let tc = (vref_max - vref_min) / (vref_27_v * 165) * 1e6
let idd = vecmax(-i(vdd)) * 1e6
let vce_a = vecmax(v(xdut.a))
let vce_b = vecmax(v(xdut.qb))
let vce_c = vecmax(v(xdut.c))
let vce = (vce_a + vce_b + abs(vce_a - vce_b)) / 2
let vce_bypass = vecmax(v(vref) - v(xdut.c))
let vce = (vce + vce_c + abs(vce - vce_c)) / 2
let vce = (vce + vce_bypass + abs(vce - vce_bypass)) / 2
echo "tc_ppm = $&tc"
echo "idd_max_ua = $&idd"
echo "vce_max_v = $&vce"
wrdata vref_t.txt v(vref)

* fresh operating point at 27 C for the guard
reset
option temp=27
op
let vref_op_27c = v(vref)
set numdgt=10
print vref_op_27c > vref_op.txt
.endc
.end
