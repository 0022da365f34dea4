# ==========================================================================
# core.toml
# Second configuration of the datasheet table tests
# ==========================================================================

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27

[[spec]]
name   = "core_irr"
figure = "core10g.irr_db"
min    = 30
unit   = "dB"
about  = "image rejection of the core"
