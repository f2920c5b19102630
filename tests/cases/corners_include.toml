include = "tests/cases/corners_one.toml"

[library]
cells = ["bandgap"]

# comment with "quotes" and = sign
[[corner]]
name = "cold" # trailing comment
process = "ss"
res = "wcs"
cap = "wcs"
hbt = "wcs"
vdd = 2.7
temp = -40

[[bench]]
name = "tc"
