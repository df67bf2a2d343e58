# the kept case of design review N1: the subtract deck of commit 4635ff2 at tt, as it stood
# (kept_old) and with the settings of today's subtract deck (kept_new, written by make kept-case
# under build/kept-case); outside CI, recorded in doc/long-runs.md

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
deck = "tests/cases/subtract_4635ff2.sp"
post = "tclsh benches/kept_post.tcl"
minutes = 30

[[bench]]
name = "kept_new"
deck = "build/kept-case/subtract_4635ff2_new.sp"
post = "tclsh benches/kept_post.tcl"
minutes = 30
