# Predictions of one corner for the thd post script tests
tt_27 {
    k 0.000165
    gain_ua_v2 330
    y 0.5322
    vt 0.6
    poly {0.004645 0.0147311 0.809605 0.440352 -0.367284 0.0941218}
}
