* figures that are not finite numbers
v1 in 0 1
r1 in 0 1k

.control
set num_threads=1
op
echo "vout = 0.5"
echo "gain = nan"
echo "phase = abc"
echo "swing = -inf"
.endc

.end
