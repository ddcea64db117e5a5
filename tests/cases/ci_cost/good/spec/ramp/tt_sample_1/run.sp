* deck stand-in for tests/ci_cost.test (its presence marks the run.log beside it as an ngspice run)
.end
