* Deck that sets locked corner parameters in each way the scan knows
.include bench_params.spice
.param vref=1.2
.param iref=4.3e-6 thd_swing=0.25
.csparam v1fs={v1fs}
* .param v2fs=0.5 in a comment is left alone
Rload outl vref {rload}
.control
let cload = 2e-12
set rload = 500
echo {thd_freq}
.endc
