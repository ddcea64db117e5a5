* a synthetic deck head for tests/ramp_levels.test: only its .option and stimulus .param lines are read
.option seed=1 reltol=1e-3 trtol=20 method=gear klu
.param rsrc=1000 tper=500e-9 tlead=10e-6 tstop=1.390000e-04
.end
