* bandgap tc_wide bench: VREF from -55 C to 175 C, beyond the model range, 2 pF load
Xdut vdd 0 vref bandgap
Vdd vdd 0 {vdd}
Cload vref 0 2p

.control
set num_threads=1

* from the hot end, where the operating point solves readily; a fresh start at -55 C with ss
* devices took ngspice's transient fallback and the sweep followed a false path
dc temp 175 -55 -1
meas dc vref_27_v find v(vref) at=27
let vref_max = vecmax(v(vref))
let vref_min = vecmin(v(vref))
let tc = (vref_max - vref_min) / (vref_27_v * 230) * 1e6
let vce_a = vecmax(v(xdut.a))
let vce_b = vecmax(v(xdut.qb))
let vce_c = vecmax(v(xdut.c))
let vce = (vce_a + vce_b + abs(vce_a - vce_b)) / 2
let vce_bypass = vecmax(v(vref) - v(xdut.c))
let vce = (vce + vce_c + abs(vce - vce_c)) / 2
let vce = (vce + vce_bypass + abs(vce - vce_bypass)) / 2
echo "tc_ppm = $&tc"
echo "vce_max_v = $&vce"
wrdata vref_t_wide.txt v(vref)

* a fresh operating point at 27 C, and from there the same range again in two sweeps, for the
* guard
reset
option temp=27
op
let vref_op_27c = v(vref)
set numdgt=10
print vref_op_27c > vref_op.txt
reset
dc temp 27 -55 -1
wrdata vref_t_wide_cold.txt v(vref)
reset
dc temp 27 175 1
wrdata vref_t_wide_hot.txt v(vref)
.endc
.end
