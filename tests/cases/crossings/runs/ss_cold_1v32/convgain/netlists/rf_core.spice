* rf_core, extracted, made up for the test
