* a synthetic deck with no .option line, for tests/ramp_levels.test
.end
