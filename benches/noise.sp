* bandgap noise bench: output noise at VREF, 10 Hz to 100 kHz, 2 pF load
Xdut vdd 0 vref bandgap
Vdd vdd 0 dc {vdd} ac 1
Cload vref 0 2p

.control
set num_threads=1
op
let vce_a = v(xdut.a)
let vce_b = v(xdut.qb)
let vce_c = v(xdut.c)
let vce = (vce_a + vce_b + abs(vce_a - vce_b)) / 2
let vce_bypass = (v(vref) - v(xdut.c))
let vce = (vce + vce_c + abs(vce - vce_c)) / 2
let vce = (vce + vce_bypass + abs(vce - vce_bypass)) / 2
echo "vce_max_v = $&vce"
noise v(vref) vdd dec 50 10 100k 1
setplot noise2
let vn = onoise_total * 1e6
echo "vn_uvrms = $&vn"
.endc
.end
