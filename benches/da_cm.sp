qp_da common-mode damping at the quiescent point
.param vdd=1.2
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
xdut vdd 0 inp inn outp outn qp_da

* quiet mixer estimate
rmp inp 0 200
rmn inn 0 200

* tank coils, Q 10 at 4 GHz
lp vdd lpb 1.5n
rlp lpb outp 3.77
ln vdd lnb 1.5n
rln lnb outn 3.77

* AC-coupled 100 ohm port, which carries no common-mode current
ccp outp pp 10p
ccn outn pn 10p
rport pp pn 100
rfloat pn 0 1meg

* 80 fC into each output at 1 ns, and the .ac drive
ikp vdd outp dc 0 ac 1 pulse(0 2m 1n 10p 10p 30p 1)
ikn vdd outn dc 0 ac 1 pulse(0 2m 1n 10p 10p 30p 1)

.control
set num_threads=1

* conductance per side at the common-mode resonance
op
ac lin 801 2g 8g
let ycm = 1/v(outp)
let gcm = 1e3*real(ycm)
let bcm = imag(ycm)
meas ac f_res when bcm=0 rise=1
meas ac g_res find gcm at=f_res
let cm_g_ms = g_res
let cm_f_ghz = f_res/1e9
echo "cm_g_ms = $&cm_g_ms"
echo "cm_f_ghz = $&cm_f_ghz"

* ring amplitude in four windows of 0.5 ns, then a log-linear fit. The
* slope of the common mode is used, because the settling baseline moves the
* level but hardly its slope.
tran 1p 4n 0 2p
let cm_level = (v(outp)+v(outn))/2
let cm_slope = deriv(cm_level)
meas tran a1_max max cm_slope from=1.5n to=2n
meas tran a1_min min cm_slope from=1.5n to=2n
meas tran a2_max max cm_slope from=2n to=2.5n
meas tran a2_min min cm_slope from=2n to=2.5n
meas tran a3_max max cm_slope from=2.5n to=3n
meas tran a3_min min cm_slope from=2.5n to=3n
meas tran a4_max max cm_slope from=3n to=3.5n
meas tran a4_min min cm_slope from=3n to=3.5n
let y1 = ln(a1_max-a1_min)
let y2 = ln(a2_max-a2_min)
let y3 = ln(a3_max-a3_min)
let y4 = ln(a4_max-a4_min)
* window centres at -0.75, -0.25, 0.25, 0.75 ns about their mean
let rate = (-0.75*y1-0.25*y2+0.25*y3+0.75*y4)/1.25
* a ring that does not decay reads as 1000 ns
let cm_tau_ns = 1000
if rate < -1e-3
  let cm_tau_ns = -1/rate
end
echo "cm_tau_ns = $&cm_tau_ns"
.endc

.end
