# a corner whose supply line cannot be read
[[corner]]
name = "tt"
process = "tt"
res = "typ"
cap = "typ"
hbt = "typ"
vdd == 3.3
temp = 27
