# ==============================================================================
# datasheet.limits.toml    rows of the datasheet generator's own test
# ==============================================================================

kind = "models"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "slow"
process = "ss"
vdd     = 1.62
temp    = 0
res     = "high"
cap     = "high"

[[corner]]
name    = "fast"
process = "ff"
vdd     = 1.98
temp    = 70
res     = "low"
cap     = "low"

[[spec]]
name    = "gain"
figure  = "tone.gain_db"
min     = -1.0
max     = 1.0
unit    = "dB"
about   = "passband gain"

[[spec]]
name    = "rejection"
figure  = "tone.rejection_db"
min     = 40.0
unit    = "dB"
about   = "rejection under mismatch"
samples = 3
corners = ["tt", "slow"]
reason  = "mismatch at two corners"

[[spec]]
name    = "current"
figure  = "supply.idd_ua"
max     = 1.0
unit    = "uA"
about   = "supply current"

[[spec]]
name    = "range"
figure  = "tone.range_db"
min     = 55.0
unit    = "dB"
about   = "dynamic range"
stretch = true

[[spec]]
name    = "failures"
figure  = "sequencer.failures"
max     = 0
about   = "bench failures"
corners = ["tt"]
reason  = "an RTL bench has no corner"
