[[spec]]
figure = "osc.f_min_ghz"
max = 5.0
