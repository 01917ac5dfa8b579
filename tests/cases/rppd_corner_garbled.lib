* rppd corners with a unit on the worst-case sheet resistance
.LIB res_typ
  .param rsh_rppd  = 260.0
.ENDL res_typ

.LIB res_bcs
  .param rsh_rppd  = 234.0
.ENDL res_bcs

.LIB res_wcs
  .param rsh_rppd  = 286.0ohm
.ENDL res_wcs
