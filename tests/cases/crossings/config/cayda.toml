# A small configuration for tests/crossings.test, in the form of signoff/cayda.toml.
include = "tests/cases/crossings/config/cayda.limits.toml"

# leaf blocks
[library]
cells = ["blk_a", "blk_b"]
schematic = "build/xschem/{cell}.spice"
bench = "tail"
reason = "test"

[[cell]]
name = "blk_a"
layout = "build/layout/blk_a.gds"
schematic = [
    "build/xschem/blk_a.spice",
    "spice/blk_a.spice",
]

[spice]
options = "reltol=1e-3 method=gear"   # kept

[[bench]]
name = "ramp"
deck = "benches/ramp.sp"
minutes = 30

[[bench]]
name = "step"
deck = "benches/step.sp"
post = "tclsh tcl/post.tcl step benches/step.frame"
minutes = 10

[[bench]]
name = "zout"
deck = "benches/zout.sp"
minutes = 5

[[bench]]
name = "op"
deck = "benches/op.sp"
minutes = 5

[[bench]]
name = "cell_y22"
deck = "benches/cell_y22.sp"
post = "tclsh tcl/fit_y22.tcl $SIGNOFF_DIR/cell_y22.dat"
minutes = 5

[[bench]]
name = "latch"
deck = "benches/latch.sp"
minutes = 5

[[fault]]
patch = "tests/faults/x.patch"
fails = "spec:ifs"
