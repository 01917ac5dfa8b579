* Multiplier stub for the ac bench, a low-frequency doublet and a pole at 5 MHz
* Gin feeds 1 kOhm in parallel with 9 kOhm and 884.19 pF in series, so the
* gain falls to 0.9 between a pole at 18 kHz and a zero at 20 kHz. The output
* is 100 uA/V V2d at DC, and falls 3 dB from there at 3.937 MHz, but only at
* 4.171 MHz from its 10 kHz value.
.subckt multiplier v1 v1b v2 v2b out iref vcm1 vcm2 vdd vss
Evcm1 vcm1 vss vdd vss 0.666667
Evcm2 vcm2 vss vdd vss 0.333333
Rref iref vss 100k
Rquiet vdd vss 10k
Gin vss lag v2b v2 1m
Rlag lag vss 1k
Rzero lag zero 9k
Czero zero vss 884.19p
Gmid vss pole lag vss 1m
Rpole pole vss 1k
Cpole pole vss 31.831p
Gout vss out pole vss 100u
Xa vdd vss node_x
Xb vdd vss node_x
Xc vdd vss node_x
Xd vdd vss node_x
.ends multiplier

* Node X of each convertor at two thirds of vdd
.subckt node_x vdd vss
Rtop vdd x 10k
Rbottom x vss 20k
.ends node_x
