# One switch alone, to see how signoff takes a cell that holds an isolbox
kind = "analog"
kit = "ihp-sg13g2"

[library]
cells = ["scrib_bsw"]
layout = "build/gds/scrib_core.gds"
schematic = "build/lvs/scrib_core.spice"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.14
temp = -40

[[corner]]
name = "ff"
process = "ff"
vdd = 1.26
temp = 85
