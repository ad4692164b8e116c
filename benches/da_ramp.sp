qp_da bias reference start-up on a slow supply ramp
.param vdd=1.2

* ramped instance, 0 to vdd in 10 us
vramp vr 0 pwl(0 0 10u {vdd})
xramp vr 0 ra rb qa qb qp_da
rra ra 0 200
rrb rb 0 200
vsa vr la 0
la la lam 1.5n
rla lam qa 3.77
vsb vr lb 0
lb lb lbm 1.5n
rlb lbm qb 3.77

* Steady instance at full supply. Its operating point starts the reference,
* because the start-up device conducts while the reference node is low, so
* the zero-current state is no solution there. It is the normal run that the
* ramped instance is compared with.
vdd vdd 0 {vdd}
xsteady vdd 0 sa sb ta tb qp_da
rsa sa 0 200
rsb sb 0 200
vta vdd ma 0
lma ma mam 1.5n
rma mam ta 3.77
vtb vdd mb 0
lmb mb mbm 1.5n
rmb mbm tb 3.77

.control
set num_threads=1
tran 10n 11u 0 20n
let iramp = i(vsa)+i(vsb)
let isteady = i(vta)+i(vtb)
meas tran ramp_a avg iramp from=10.8u to=11u
meas tran steady_a avg isteady from=10.8u to=11u
let tail_ma_end = 1e3*ramp_a
let tail_ratio = ramp_a/steady_a
echo "tail_ma_end = $&tail_ma_end"
echo "tail_ratio = $&tail_ratio"

.endc

.end
