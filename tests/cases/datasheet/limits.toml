# Corners and rows of the datasheet table's test case, a small copy of the locked limits.
kind = "models"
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
name = "gain"
figure = "convgain.gain_db"
min = 14
unit = "dB"
at = {flo = [3.5e9, 4.5e9]}

[[spec]]
name = "nf"
figure = "noise.nf_max_db"
max = 5.5
unit = "dB"

[[spec]]
name = "nf_stretch"
figure = "noise.nf_max_db"
max = 4
unit = "dB"
stretch = true
corners = ["tt"]

[[spec]]
name = "iip3"
figure = "model.iip3_dbm"
min = -16
unit = "dBm"
