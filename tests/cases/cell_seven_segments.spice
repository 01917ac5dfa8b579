* Resistor of seven segments
.subckt res a b vss
XRES1_1 a res1_1 vss rppd w={w_res} l={l_res1/8}
XRES1_2 res1_1 res1_2 vss rppd w={w_res} l={l_res1/8}
XRES1_3 res1_2 res1_3 vss rppd w={w_res} l={l_res1/8}
XRES1_4 res1_3 res1_4 vss rppd w={w_res} l={l_res1/8}
XRES1_5 res1_4 res1_5 vss rppd w={w_res} l={l_res1/8}
XRES1_6 res1_5 res1_6 vss rppd w={w_res} l={l_res1/8}
XRES1_7 res1_6 b vss rppd w={w_res} l={l_res1/8}
.ends res
