qp_da large-signal transfer: output current against forced gate voltages, for the model

vdd vdd 0 {vdd}
xdut vdd 0 inp inn outp outn qp_da
rinp inp 0 200
rinn inn 0 200

* tank coils hold the outputs at the supply at DC
ltankp vdd tankp 1.5n
rtankp tankp outp 3.77
ltankn vdd tankn 1.5n
rtankn tankn outn 3.77
rport outp outn 100

* Gates forced about the bias node VG; the forcing current through the
* gate resistors cancels at VG for a differential drive.
vdiff dp 0 0
vcm cm 0 0
bgp xdut.gp 0 v = v(xdut.vg) + v(cm) + 0.5*v(dp)
bgn xdut.gn 0 v = v(xdut.vg) + v(cm) - 0.5*v(dp)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
dc vdiff -0.8 0.8 0.01 vcm -0.1 0.3 0.1
let vd = v(dp)
let vc = v(cm)
let ip = i(ltankp)
let in = i(ltankn)
wrdata da_dc.dat vd vc ip in
.endc
.end
