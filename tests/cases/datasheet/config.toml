# The project's own row of the datasheet table's test case.
include = "limits.toml"
name = "hoop"

[[spec]]
name = "iip3_twotone"
figure = "twotone.iip3_dbm"
min = -16
unit = "dBm"
at = {flo = [3.5e9]}
