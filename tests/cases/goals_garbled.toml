# Configuration whose goal bound is no number
[[goal]]
figure = "doubler.h2_error_pct"
max = fifteen
