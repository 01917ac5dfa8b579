# Fit file whose pmos entry lost its K
corner tt_27
process tt
temp 27
pmos {
    vt 0.626863
    lambda 0.00299361
    residual_pct 1.85
    poly {0.0044971 -0.000174979 0.818628 0.511855 -0.417452 0.106815}
    poly_residual_pct 0.62
    lengths {1 {k 0.000457664 vt 0.613452 lambda 0.00776352 residual_pct 1.89}}
    gmid {{0.45 0.000153547 25.137}}
}
nmos {
    k 0.000346690
    vt 0.5617
    lambda 0.004936
    residual_pct 3.23
    poly {0.00354449 0.046918 0.559174 0.858493 -0.421873 0.0749896}
    poly_residual_pct 0.151
    lengths {10 {k 0.00034669 vt 0.5617 lambda 0.004936 residual_pct 3.23}}
    gmid {{0.45 0.0001 25.0}}
}
