# The drawn core's configuration in the datasheet table's test case.
include = "core_limits.toml"
name = "rf_core"
