* bandgap mc bench: operating point at 27 C, one mismatch sample a run, 2 pF load
Xdut vdd 0 vref bandgap
Vdd vdd 0 {vdd}
Cload vref 0 2p

.control
set num_threads=1
op
let vref_mv = v(vref) * 1e3
let vce_a = v(xdut.a)
let vce_b = v(xdut.qb)
let vce_c = v(xdut.c)
let vce = (vce_a + vce_b + abs(vce_a - vce_b)) / 2
let vce_bypass = (v(vref) - v(xdut.c))
let vce = (vce + vce_c + abs(vce - vce_c)) / 2
let vce = (vce + vce_bypass + abs(vce - vce_bypass)) / 2
echo "vref_mv = $&vref_mv"
echo "vce_max_v = $&vce"
.endc
.end
