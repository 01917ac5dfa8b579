* rppd subcircuit with a unit on the head resistance
.subckt rppd 1 2 bn
.param w=0.5e-6 l=0.5e-6
+rzspec=35e-6ohm
NR1 1 bn 2 dt res_rppd L=l W=w
.model res_rppd r3_cmc
+rsh=rsh_rppd
+tc1=170e-6
+tc2=0.4e-6
.ends rppd
