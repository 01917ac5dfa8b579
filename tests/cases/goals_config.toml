# Configuration with two goals around a bench entry
[[bench]]
name = "doubler"
deck = "benches/doubler.sp"

[[goal]]
figure = "doubler.h2_error_pct"
max = 15

[[goal]]
figure = "thd.sat_margin_mv"
min = 50
