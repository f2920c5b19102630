# the same corner twice
[[corner]]
name = "tt"
process = "tt"
res = "typ"
cap = "typ"
hbt = "typ"
vdd = 3.3
temp = 27

[[corner]]
name = "tt"
process = "ss"
res = "wcs"
cap = "wcs"
hbt = "wcs"
vdd = 2.7
temp = -40
