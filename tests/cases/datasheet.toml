# ----------------------------------------------------------------------------
# datasheet.toml : rows with known figures for the datasheet tests
# ----------------------------------------------------------------------------
[library]
cells     = ["palna_lna"]
schematic = "cells/{cell}.spice"
layout    = "build/layout/{cell}.gds"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.80
temp    = 27

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 1.62
temp    = 85

[[corner]]
name    = "ff_cold"
process = "ff"
vdd     = 1.98
temp    = -40

[[spec]]
name   = "gain"
figure = "rx.gain_min_db"
min    = 10.0
unit   = "dB"
about  = "receive gain"

[[spec]]
name   = "noise"
figure = "rx.nf_db"
max    = 6.0
unit   = "dB"
about  = "receive noise figure"

[[spec]]
name    = "power"
figure  = "rx.pdc_mw"
max     = 10.0
unit    = "mW"
about   = "receive DC power"
corners = ["tt"]

[[spec]]
name    = "noise_mismatch"
figure  = "rx.nf_db"
max     = 6.0
unit    = "dB"
about   = "receive noise figure under mismatch"
samples = 3

[[spec]]
name   = "stress"
figure = "vswr.lna_vgs_peak_v"
max    = 1.98
unit   = "V"
about  = "off-LNA gate stress into a mismatched antenna"
at     = {vswr_phase_deg = [0, 45]}
