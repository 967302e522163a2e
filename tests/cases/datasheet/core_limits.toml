# The drawn core's row of the datasheet table's test case.
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 105

[[spec]]
name = "s11"
figure = "match.s11_max_db"
max = -8
unit = "dB"
cell = "rf_core"
