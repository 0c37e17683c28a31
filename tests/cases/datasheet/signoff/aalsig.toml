# Aalsig sign-off, cut down for the datasheet tests

include = "signoff/aalsig.limits.toml"

[library]
cells = ["aalsig_core", "injector", "detector"]
schematic = "build/netlist/{cell}.spice"

[[cell]]
name = "aalsig_core"
layout = "build/layout/aalsig_core.gds"
parasitics = "c"

[[cell]]
name = "injector"
layout = "build/layout/injector.gds"
parasitics = "c"

[[cell]]
name = "detector"
layout = "build/layout/detector.gds"
parasitics = "c"

[[spec]]
name = "k_package"
figure = "package.k_package_min"
min = 1
about = "Rollett K behind the package sweep"

[[spec]]
name = "model_band_error"
figure = "model.band_error_db"
max = 1
unit = "dB"
about = "greatest magnitude of the model's S21 less the transistors' from 3.0 to 5.0 GHz"
