* Bias resistor as eight rppd segments in series, and as one whole piece
.lib cornerRES.lib res_typ
.temp 27

Vstring a 0 1
XR1 a n1 0 rppd w={w} l={segment}
XR2 n1 n2 0 rppd w={w} l={segment}
XR3 n2 n3 0 rppd w={w} l={segment}
XR4 n3 n4 0 rppd w={w} l={segment}
XR5 n4 n5 0 rppd w={w} l={segment}
XR6 n5 n6 0 rppd w={w} l={segment}
XR7 n6 n7 0 rppd w={w} l={segment}
XR8 n7 0 0 rppd w={w} l={segment}

Vwhole b 0 1
XW b 0 0 rppd w={w} l={8*segment}

.control
op
let string = -1/i(Vstring)
let whole = -1/i(Vwhole)
echo "string_ohm = $&string"
echo "whole_ohm = $&whole"
.endc
.end
