[library]
cells = ["kf_gm", "kf_trim", "kf_core"]
schematic = "cir/{cell}.spice"

[[cell]]
name = "kf_core"
layout = "build/layout/kf_core.gds"
extracted = "build/layout/kf_core.extracted.spice"
