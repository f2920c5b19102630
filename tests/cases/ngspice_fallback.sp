* operating point that only the transient fallback reaches: an exponential sink without
* junction limiting, with gmin and source stepping switched off
V1 in 0 5
R1 in a 1k
B1 a 0 I = 1e-15 * exp(v(a) * 40)
C1 a 0 1p
.option itl1=5 gminsteps=0 srcsteps=0

.control
set num_threads=1
op
let va = v(a)
echo "va = $&va"
.endc

.end
