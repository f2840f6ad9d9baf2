# Test input for tests/test_datasheet.py: made-up corners and rows
[[corner]]
name = "tt"

[[corner]]
name = "ss"

[[corner]]
name = "ff"

[[spec]]
name = "f_low"
figure = "osc.f_min_ghz"
max = 5.0
unit = "GHz"
about = "lowest frequency"
at = {temp = [0, 105]}

[[spec]]
name = "overlap"
figure = "osc.overlap_min_pct"
min = 20
unit = "%"
about = "least overlap"
at = {temp = [0, 105]}

[[spec]]
name = "div4"
figure = "prescaler.fmax_div4_ghz"
min = 8.8
unit = "GHz"
about = "divide-by-4 limit"
corners = ["ss"]
at = {cwire = 0.3e-15, temp = [0, 105]}

[[spec]]
name = "count"
figure = "divider.count_errors"
max = 0
unit = "channels"
about = "wrong channels"
corners = ["tt"]

[[spec]]
name = "spur"
figure = "model.spur_dbc"
max = -35
unit = "dBc"
about = "reference spur"
stretch = true

[[spec]]
name = "flow_setup"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
about = "setup slack"
corners = ["tt"]
