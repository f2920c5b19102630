* bandgap tc bench: VREF from -40 C to 125 C, 2 pF load
Xdut vdd 0 vref bandgap
Vdd vdd 0 {vdd}
Cload vref 0 2p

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
