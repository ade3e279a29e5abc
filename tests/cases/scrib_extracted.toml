# signoff/scrib.toml with the drawn core in place of its amplifier and switches (make function-extracted)
include = "signoff/scrib.limits.toml"

[library]
cells = ["scrib_bias", "scrib_clkgen", "scrib_seq", "scrib_core"]
schematic = "spice/{cell}.spice"

[[cell]]
name = "scrib_seq"
schematic = "build/scrib_seq.spice"

[[cell]]
name = "scrib_core"
layout = "build/gds/scrib_core.gds"
schematic = "build/lvs/scrib_core.spice"
extracted = "build/extracted/scrib_core.spice"

[spice]
options = "reltol=1e-4 method=trap rshunt=1e12 num_threads=1"

[[bench]]
name = "impulse"
deck = "build/cases/impulse.sp"
minutes = 90
post = "python3 -m scrib.post impulse"

[[bench]]
name = "function"
deck = "build/cases/function.sp"
minutes = 90
post = "python3 -m scrib.post function"

[[bench]]
name = "wake"
deck = "build/cases/wake.sp"
minutes = 90
post = "python3 -m scrib.post wake"

[[bench]]
name = "supply"
deck = "build/cases/supply.sp"

[[bench]]
name = "powerdown"
deck = "build/cases/powerdown.sp"

[[bench]]
name = "hd3"
deck = "build/cases/hd3.sp"
minutes = 90
post = "python3 -m scrib.post hd3"

[[bench]]
name = "noise"
deck = "build/cases/noise.sp"
post = "python3 -m scrib.post noise"
