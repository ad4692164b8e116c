qp_da differential S11 at the quiescent point
.param vdd=1.2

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

* differential drive in place of the 100 ohm port
ccp outp pp 10p
ccn outn pn 10p
vport pp pm dc 0 ac 1
vsense pm pn 0
rfloat pn 0 1meg

.control
set num_threads=1
op
ac lin 401 3g 5g

* S11 and f0 at the port, coupling capacitors included
let zport = -v(pp,pn)/i(vsense)
let s11_db = db((zport-100)/(zport+100))
let xport = imag(zport)
meas ac s11_max_db max s11_db from=3.5g to=4.5g
meas ac f0_hz when xport=0 cross=1
let f0_ghz = f0_hz/1e9
echo "s11_max_db = $&s11_max_db"
echo "f0_ghz = $&f0_ghz"
.endc

.end
