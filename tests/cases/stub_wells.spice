* Well stub for the ac bench
* The stub diode is a plain resistor, so the test needs no kit model.
Xw1 xdut.xa.x 0 ddnwpsub l=20u w=15u
Xw2 xdut.xb.x 0 ddnwpsub l=20u w=15u
Xw3 xdut.xc.x 0 ddnwpsub l=20u w=15u
Xw4 xdut.xd.x 0 ddnwpsub l=20u w=15u
.subckt ddnwpsub nwell bn l=3u w=3u
Rleak nwell bn 1g
.ends ddnwpsub
