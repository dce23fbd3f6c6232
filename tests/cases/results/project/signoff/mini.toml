include = "signoff/mini.limits.toml"

[library]
cells = ["lna_core", "lna_buffer"]
schematic = "circuit/{cell}.spice"

[[cell]]
name = "lna_core"
layout = "build/layout/lna_core.gds"

[[bench]]
name = "gain"
deck = "benches/gain.sp"

[[bench]]
name = "headroom"
command = "python3 -m filcoil.schematic benches/headroom.sp op"
cell = ["lna_core", "lna_buffer"]

[[spec]]
name = "headroom"
figure = "headroom.margin_min_v"
min = 0.1
unit = "V"
about = "Least vds - vdsat"
