[[bench]]
name = "op"
deck = "benches/op.sp"

[[bench]]
name = "step"
deck = "benches/step.sp"
post = "tclsh benches/post_step.tcl"

[library]
cells = ["nb_ssf"]

[[bench]]
name = "model"
command = "tclsh model/bench.tcl"
