kind = "models"

[[corner]]
name = "tt"
vdd = 0.70

[[spec]]
name = "range_low"
figure = "osc.f_min_ghz"
max = 5.0
unit = "GHz"
about = "lowest frequency reached, slowest band, transistors"
at = {temp = [0, 105]}

[[spec]]
name = "range_high"
figure = "osc.f_max_ghz"
min = 8.0
about = "highest frequency reached, fastest band, transistors"

[[spec]]
name = "band_overlap"
figure = "osc.overlap_min_pct"
min = 20
about = "least overlap of adjacent bands, as a share of the band's own range, transistors"

[[spec]]
name = "divider_power"
figure = "divider.power_mw"
max = 1.0
about = "prescaler, counters and retiming flop at 8 GHz, transistors"
stretch = true

[[spec]]
name = "spe_mismatch"
figure = "pump.spe_mismatch_ps"
max = 40
about = "worst static phase error over ten fixed-seed threshold draws"
