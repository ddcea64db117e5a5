// Test input of tests/logic_bench.test: stands in for model/cayda_dac.sv in the script's compile
// line; the case benches beside it instantiate no model.
