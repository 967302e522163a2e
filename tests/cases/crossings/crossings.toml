# one crossing corner for the tests of tools/crossings_table.py
include = "signoff/hoop.toml"

[[corner]]
name = "ss_cold_1v32"
process = "ss"
vdd = 1.32
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"
