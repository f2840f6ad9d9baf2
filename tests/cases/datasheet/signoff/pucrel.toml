# Test input for tests/test_datasheet.py: one row of the project's own
[[spec]]
name = "power_all"
figure = "divider.power_mw"
max = 1.0
unit = "mW"
about = "divider power"
