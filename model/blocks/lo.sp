qp_ps and the LO buffers into the mixer and driver: phases, duty, flip, gate drive and the mixer and driver's large-signal gain for the model

vdd vdd 0 {vdd}

* LO, 0 dBm each side
vlop lops 0 sin(0 0.632 4g)
rlop lops lopc 50
clop lopc lop 2p
vlon lons 0 sin(0 0.632 4g 0 0 180)
rlon lons lonc 50
clon lonc lon 2p

* data through a kit buffer, high from 60 to 70 ns
vdata dsrc 0 pulse(0 {vdd} 59.97n 62.5p 62.5p 10n 100n)
rdata dsrc dsrc50 50
xbd dsel dsrc50 vdd 0 sg13g2_buf_2

xps vdd 0 dsel lop lon out1 out2 qp_ps
xba vdd 0 out1 loa qp_lobuf
xbb vdd 0 out2 lob qp_lobuf
xmx vdd 0 loa lob ifp 0 rfp rfn qp_mixer

* IF held at 0 until 80 ns, then a staircase of 2.5 ns steps, for the driver's
* gain against level at 4 GHz. The source is stiff enough that the steps reach
* the pulse's own peak, which qp_pg holds under the mixer's load.
vif ifs 0 pwl(0 0 80n 0 80.06n 0.15 82.5n 0.15 82.56n 0.25 85n 0.25 85.06n 0.3 87.5n 0.3 87.56n 0.35
+ 90n 0.35 90.06n 0.4 92.5n 0.4 92.56n 0.45 95n 0.45 95.06n 0.5 97.5n 0.5 97.56n 0)
rif ifs ifp 150

* qp_da as the mixer's load, with its tank and port
vdda vdda 0 {vdd}
xda vdda 0 rfp rfn outp outn qp_da
ltankp vdda tankp 1.5n
rtankp tankp outp 3.77
ltankn vdda tankn 1.5n
rtankn tankn outn 3.77
cop outp op 10p
con outn on 10p
rport op on 100
rdcp op 0 10k
rdcn on 0 10k

.option method=gear reltol=1e-4
.save v(ifp) v(dsrc50) v(dsel) v(out1) v(out2) v(loa) v(lob) v(xmx.ga1) v(xmx.gb1) v(rfp) v(rfn) v(op) v(on)
.tran 1p 98n 52n 5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
run
let lop = 0.632*sin(2*pi*4e9*time)
let ifp = v(ifp)
let din = v(dsrc50)
let d = v(dsel)
let out1 = v(out1)
let out2 = v(out2)
let loa = v(loa)
let lob = v(lob)
let ga = v(xmx.ga1)
let gb = v(xmx.gb1)
let rf = v(rfp) - v(rfn)
let out = v(op) - v(on)
wrdata lo.dat lop ifp din d out1 out2 loa lob ga gb rf out
rusage totiter traniter tranpoints
.endc
.end
