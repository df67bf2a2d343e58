# the kept case of design review N1, used by make kept-case in a copy of the project at commit
# 4635ff2 (build/kept-case/tree): the subtract deck as it stood (kept_old) and with the settings of
# today's subtract deck (kept_new); outside CI, recorded in doc/long-runs.md

kind = "models"
kit = "sky130"

[models]
no_liberty = "design runs of the whole macro, with no rows"

[library]
cells = ["kt_bias", "kt_dac", "kt_mirror", "kt_core", "kt_replica", "kt_cmp", "kt_pd", "kt_gate"]
schematic = "cells/{cell}.spice"

[[cell]]
name = "kt_core"
layout = "build/layout/kt_core.gds"
parasitics = "c"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[bench]]
name = "kept_old"
deck = "benches/subtract.sp"
post = "tclsh benches/kept_post.tcl"
minutes = 30

[[bench]]
name = "kept_new"
deck = "benches/subtract_new.sp"
post = "tclsh benches/kept_post.tcl"
minutes = 30
