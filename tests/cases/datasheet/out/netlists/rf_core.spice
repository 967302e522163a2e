* rf_core
