# ==============================================================================
# datasheet.toml    configuration of the datasheet generator's own test
# ==============================================================================

include = "tests/cases/datasheet/datasheet.limits.toml"

[[bench]]
name = "tone"
deck = "benches/tone.sp"

[[bench]]
name = "supply"
deck = "benches/supply.sp"

[[bench]]
name       = "sequencer"
command    = "true"
no_corners = "an RTL bench"

[[spec]]
name   = "own_thd"
figure = "tone.thd_db"
max    = -30.0
unit   = "dB"
about  = "THD at full scale"
