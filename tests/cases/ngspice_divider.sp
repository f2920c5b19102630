* resistor divider
v1 in 0 3.3
r1 in out 1k
r2 out 0 1k

.control
set num_threads=1
op
let x = v(out)
let i_supply = -i(v1)
echo "vout = $&x"
echo "i_supply = $&i_supply"
print v(out)
.endc

.end
