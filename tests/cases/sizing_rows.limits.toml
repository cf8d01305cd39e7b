# ---------------------------------------------------------------------------
# sizing_rows.limits.toml    Locked rows for the limit reader's tests
# ---------------------------------------------------------------------------

kind = "analog"
kit  = "ihp-sg13g2"

[[spec]]
name   = "phase_margin"
figure = "loop.pm_deg"
min    = 57.5
unit   = "deg"
at     = {level = [0, 0.5, 1]}

[[spec]]
name   = "tracking_error"
figure = "tracking.tracking_mv"
max    = 1.75
unit   = "mV"

[[spec]]
name    = "offset_before_trim"
figure  = "trim.offset_untrimmed_mv"
unit    = "mV"
samples = 30
stretch = true
