* Well diodes of a four-well row with one well more than drawn
XW1 xdut.xa.x 0 ddnwpsub l=11.530u w=8.820u
XW2 xdut.xb.x 0 ddnwpsub l=11.530u w=8.820u
XW3 xdut.xc.x 0 ddnwpsub l=11.530u w=8.820u
XW4 xdut.xd.x 0 ddnwpsub l=11.530u w=8.820u
XW5 xdut.xd.x 0 ddnwpsub l=11.530u w=8.820u
