include = "tests/cases/bench/small.limits.toml"
name = "small"

[library]
cells = ["fdota"]
layout = "build/gds/{cell}.gds"
schematic = "build/xschem/{cell}.spice"

[[bench]]
name = "op"
command = "tclsh benches/dcop.tcl build/xschem/bench_op.spice"
cell = "fdota"

[[bench]]
name = "ac"
deck = "build/xschem/bench_ac.spice"

[[bench]]
name = "offset"
command = "tclsh benches/dcop.tcl build/xschem/bench_offset.spice"
cell = "fdota"

[[bench]]
name = "rej"
deck = "build/xschem/bench_rej.spice"

[[bench]]
name = "cmload"
deck = "benches/cmload.sp"

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[spec]]
name = "cms_error"
figure = "op.cms_err_mv"
min = -10
max = 10
unit = "mV"

[[spec]]
name = "offset_output_cm"
figure = "offset.vocm_err_mv"
min = -50
max = 50
samples = 40
unit = "mV"
