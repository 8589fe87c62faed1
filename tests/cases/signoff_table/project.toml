# Test input: a configuration that includes the locked file and adds a row
include = "tests/cases/signoff_table/locked.toml"

[[spec]]
name    = "s11_band_stretch"
about   = "Worst S11 from 3.3 to 3.8 GHz, stretch"
stretch = true
