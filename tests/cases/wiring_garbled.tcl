# Wiring capacitance of the multiplier's nodes in F, from the extracted layout
# Test case: the committed table with a unit after the r value
geometry {w_core 33.00 w_mirror 69.36}
ground {
    xa_x 2.9659e-14
    xb_x 1.7356e-14
    xc_x 1.7313e-14
    xd_x 3.5389e-14
    r 1.8786e-13F
    out 2.9839e-14
}
couplings {
    {out r} 3.4762e-14
    {out v2} 1.7228e-15
    {out v2b} 1.6676e-15
    {out xa_x} 2.1308e-14
    {out xb_x} 1.5437e-14
    {out xc_x} 4.8963e-15
    {out xd_x} 1.9249e-15
    {r v2} 1.8635e-15
    {r v2b} 1.8682e-15
    {r xa_x} 2.4773e-14
    {r xb_x} 9.1641e-15
    {r xc_x} 1.9727e-15
    {r xd_x} 4.9035e-15
    {v2 xa_x} 1.1826e-14
    {v2 xb_x} 1.1817e-14
    {v2 xc_x} 1.7476e-16
    {v2 xd_x} 1.6102e-16
    {v2b xa_x} 1.7427e-16
    {v2b xb_x} 2.0028e-16
    {v2b xc_x} 1.1821e-14
    {v2b xd_x} 1.1781e-14
    {xa_x xb_x} 1.1579e-14
    {xa_x xc_x} 4.3855e-16
    {xa_x xd_x} 4.3039e-16
    {xb_x xc_x} 2.5551e-14
    {xb_x xd_x} 4.2707e-16
    {xc_x xd_x} 2.1775e-14
}
