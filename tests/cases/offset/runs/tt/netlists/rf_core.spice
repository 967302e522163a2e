* made-up extraction of the test case
.subckt rf_core VDD VSS
.ends rf_core
