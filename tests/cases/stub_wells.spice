* Well stub for the ac bench
* A stub multiplier has no node X, so the well diode is a plain resistor.
.param well_l=20u well_w=15u
.subckt ddnwpsub nwell bn l=3u w=3u
Rleak nwell bn 1g
.ends ddnwpsub
