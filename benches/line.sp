* bandgap line bench: VDD from 2.7 V to 3.6 V, 2 pF load
Xdut vdd 0 vref bandgap
Vdd vdd 0 {vdd}
Cload vref 0 2p

.control
set num_threads=1
dc vdd 2.7 3.6 0.01
let line = (vecmax(v(vref)) - vecmin(v(vref))) / 0.9 * 1e3
let idd = vecmax(-i(vdd)) * 1e6
let vce_a = vecmax(v(xdut.a))
let vce_b = vecmax(v(xdut.qb))
let vce_c = vecmax(v(xdut.c))
let vce = (vce_a + vce_b + abs(vce_a - vce_b)) / 2
let vce_bypass = vecmax(v(vref) - v(xdut.c))
let vce = (vce + vce_c + abs(vce - vce_c)) / 2
let vce = (vce + vce_bypass + abs(vce - vce_bypass)) / 2
echo "line_mv_per_v = $&line"
echo "idd_max_ua = $&idd"
echo "vce_max_v = $&vce"
wrdata vref_vdd.txt v(vref)

* fresh operating point at 3.3 V for the guard
reset
alter vdd dc=3.3
op
let vref_op_3v3 = v(vref)
set numdgt=10
print vref_op_3v3 > vref_op.txt
.endc
.end
