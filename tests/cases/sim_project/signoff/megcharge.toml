include = "signoff/megcharge.limits.toml"

[library]
cells = ["divider"]
schematic = "spice/{cell}.spice"   # one file per cell

[spice]
options = "gmin=1e-15"

[[bench]]
name = "offset"
deck = "benches/offset.sp"
post = "tclsh tools/post.tcl offset"
at = {temp = 70, vdd = [1.62, 1.98]}
may_fail = [
    "m_out_dc_mv",   # a list over two lines
]

[[bench]]
name = "broken"
deck = "benches/broken.sp"

[[bench]]
name = "silent"
deck = "benches/silent.sp"

[[bench]]
name = "postfail"
deck = "benches/offset.sp"
post = "tclsh tools/post.tcl idle"

[[bench]]
name = "model"
command = "tclsh model/fit.tcl"
cell = "megcharge"

[[bench]]
name = "complains"
deck = "benches/complains.sp"
