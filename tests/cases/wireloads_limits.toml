[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = {rscale = 1.0, cscale = 1.0, cwire = 0.15e-15}

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 105
params = {rscale = 1.2, cscale = 1.2, cwire = 0.15e-15}

[[spec]]
name = "range_low"
figure = "osc.f_min_ghz"
max = 5.0
unit = "GHz"
at = {temp = [0, 105]}

[[spec]]
name = "range_high"
figure = "osc.f_max_ghz"
min = 8.0
unit = "GHz"
at = {temp = [0, 105]}

[[spec]]
name = "lock_typical"
figure = "loop.lock_ppm"
max = 100
unit = "ppm"
corners = ["tt"]
reason = "typical alone"

[[spec]]
name = "lock_corners"
figure = "loop.lock_ppm"
max = 100
unit = "ppm"

[[spec]]
name = "static_phase_error"
figure = "loop.spe_ps"
max = 40
unit = "ps"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 12
unit = "mW"
corners = ["tt"]
reason = "typical only"
