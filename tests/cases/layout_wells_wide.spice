* Well diodes of a four-well row, XW2 stated 2 % wider than drawn
XW1 xdut.xa.x 0 ddnwpsub l=11.530u w=8.820u
XW2 xdut.xb.x 0 ddnwpsub l=11.530u w=8.996u
XW3 xdut.xc.x 0 ddnwpsub l=11.530u w=8.820u
XW4 xdut.xd.x 0 ddnwpsub l=11.530u w=8.820u
