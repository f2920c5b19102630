[[spec]]
name = "tc_box"
figure = "tc.tc_ppm"

[[fault]]
name = "short"
patch = "tests/faults/ptat_resistor_short.patch"
build = "true"
fails = "lvs"
