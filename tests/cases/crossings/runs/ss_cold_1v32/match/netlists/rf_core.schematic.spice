* rf_core schematic, made up for the test
