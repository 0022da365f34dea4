# ==========================================================================
# config.toml
# Configuration of the datasheet table tests
# ==========================================================================

include = "tests/cases/datasheet/limits.toml"

[[spec]]
name   = "ripple"
figure = "ripple5g.ripple_mv"
max    = 1
unit   = "mV"
about  = "LO ripple at the comparator"
