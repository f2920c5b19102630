* bandgap psrr bench: AC source on VDD, 2 pF load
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
ac dec 20 1 10meg
meas ac gain_1k find vdb(vref) at=1e3
let psrr = -gain_1k
let psrr_dc = -vdb(vref)[0]
echo "psrr_1k_db = $&psrr"
echo "psrr_dc_db = $&psrr_dc"
.endc
.end
