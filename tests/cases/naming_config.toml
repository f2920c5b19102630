include = "tests/cases/corners_one.toml"

[[corner]]
name = "cold"
process = "ss"
res = "wcs"
cap = "wcs"
hbt = "wcs"
vdd = 2.7
temp = -40

[[bench]]
name = "tc"
deck = "benches/tc.sp"
post = "tclsh bin/cabin guard -bench tc"

[[bench]]
name = "line"
deck = "benches/line.sp"
as_printed = ["line_mv_per_v"]

[[bench]]
name = "mc"
deck = "benches/mc.sp"
post = "tclsh bin/cabin guard -bench mc"

[[spec]]
name = "tc_box"
figure = "tc.tc_ppm"
max = 35

[[spec]]
name = "line_regulation"
figure = "line.line_mv_per_v"
max = 2
corners = ["tt"]

[[spec]]
name = "mc_sigma"
figure = "mc.vref_mv"
samples = 40

[[fault]]
name = "short"
patch = "tests/faults/ptat_resistor_short.patch"
build = "true"
fails = "spec:tc_box"
