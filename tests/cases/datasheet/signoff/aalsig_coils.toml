# Aalsig sign-off on the drawn coils, cut down for the datasheet tests

kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.32
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"

[library]
cells = ["aalsig_core", "injector", "detector", "ls1", "ld1", "ld2"]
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

[[cell]]
name = "ls1"
layout = "build/layout/ls1.gds"
extracted = "spice/drawn/ls1.spice"

[[cell]]
name = "ld1"
layout = "build/layout/ld1.gds"
extracted = "spice/drawn/ld1.spice"

[[cell]]
name = "ld2"
layout = "build/layout/ld2.gds"
extracted = "spice/drawn/ld2.spice"

[[spec]]
name = "gain_tt"
figure = "sparams.s21_4g_db"
min = 10
unit = "dB"
corners = ["tt"]
about = "S21 at 4 GHz, typical corner"

[[spec]]
name = "s21_band"
figure = "sparams.s21_min_db"
min = 10
unit = "dB"
about = "S21, least from 3.0 to 5.0 GHz"

[[spec]]
name = "nf_band"
figure = "nf.nf_max_db"
max = 4.5
unit = "dB"
about = "NF, greatest from 3.0 to 5.0 GHz"

[[spec]]
name = "s21_mismatch"
figure = "sparams.s21_min_db"
min = 10
unit = "dB"
samples = 2
about = "S21 from 3.0 to 5.0 GHz over mismatch samples"

[[spec]]
name = "nf_4g"
figure = "nf.nf_4g_db"
max = 3.5
unit = "dB"
stretch = true
about = "NF at 4 GHz"

[[spec]]
name = "s21_ripple"
figure = "sparams.s21_ripple_db"
max = 3
unit = "dB"
about = "greatest less least S21 from 3.0 to 5.0 GHz"
