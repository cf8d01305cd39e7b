# ---------------------------------------------------------------------------
# sizing_rows.toml    Small configuration for the sizing flow's limit reader
# ---------------------------------------------------------------------------

include = "tests/cases/sizing_rows.limits.toml"

[[spec]]
name   = "psrr_vdd_rails"
figure = "psrr.psrr_vdd_db"
min    = 36
unit   = "dB"
at     = {level = [0, 1]}
