qp_pg reference start-up on a slow supply ramp
.param vdd=1.2
.param vctrl=0.3

* The clock is held low in both instances, so the run stays short. The
* switched capacitor then carries nothing and I0 is the R1 half alone, which
* is the same in both instances. MD returns a quarter of I0 through VCTRL,
* and that current is compared.

* ramped instance, 0 to vdd in 10 us
vramp vr 0 pwl(0 0 10u {vdd})
vclkr clkrs 0 0
rclkr clkrs clkr 50
vvcr vcrs 0 {vctrl}
rvcr vcrs vctrlr 50
xramp vr 0 clkr vctrlr pulser qp_pg
rlr pulser 0 1k

* Steady instance at full supply. Its operating point starts the reference,
* because the start-up device conducts while VBN is low, so the zero-current
* state is no solution there.
vdd vdd 0 {vdd}
vclks clkss 0 0
rclks clkss clks 50
vvcs vcss 0 {vctrl}
rvcs vcss vctrls 50
xsteady vdd 0 clks vctrls pulses qp_pg
rls pulses 0 1k

.control
set num_threads=1
tran 10n 11u 0 20n
meas tran ramp_a avg i(vvcr) from=10.8u to=11u
meas tran steady_a avg i(vvcs) from=10.8u to=11u
let vctrl_ua_end = 1e6*ramp_a
let reference_ratio = ramp_a/steady_a
echo "vctrl_ua_end = $&vctrl_ua_end"
echo "reference_ratio = $&reference_ratio"
.endc

.end
