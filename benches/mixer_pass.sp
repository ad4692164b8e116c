qp_mixer pass level, gate drive and residual LO at the RF nodes
.param vdd=1.2

vdd vdd 0 {vdd}

* LO, 0 dBm each side
vlop lops 0 sin(0 0.632 4g)
rlop lops lopc 50
clop lopc lop 2p
vlon lons 0 sin(0 0.632 4g 0 0 180)
rlon lons lonc 50
clon lonc lon 2p

xps vdd 0 vdd lop lon out1 out2 qp_ps
xba vdd 0 out1 loa qp_lobuf
xbb vdd 0 out2 lob qp_lobuf
xdut vdd 0 loa lob ifp 0 rfp rfn qp_mixer

* IF pulses at 60.8, 63.3 and 65.8 ns: 0.4 V peak, 0.45 ns 10-90% edges, 1.4 ns wide,
* through about 1 kohm like qp_pg. Built from tanh edges so that the source has no corner.
.param tedge=0.205n
.func edge(t0) {tanh((time - t0)/tedge)}
bif ifs 0 v = 0.2*(edge(60.8n) - edge(61.75n) + edge(63.3n) - edge(64.25n) + edge(65.8n) - edge(66.75n))
rif ifs ifp 1k

.include da_load.spice

* copy of a qp_mixer switch, same size, for the threshold with body effect
vtg tg 0 0
vtd td 0 0
vts ts 0 0
xvt td tg ts 0 sg13_lv_nmos w=6u l=0.13u ng=2

.option method=gear reltol=1e-4
.save v(vdd) v(ifp) v(rfp) v(rfn) v(xdut.ga1) i(vdd) v(tg) i(vtd)
.tran 1p 68n

.control
set num_threads=1
run
let ok = 1
let rfd = v(rfp) - v(rfn)

* residual LO before the first pulse
let resid = -1
meas tran resid rms rfd from=56n to=60n
if resid < 0
  let ok = 0
end

* third pulse, around its peak
let ifpk = -1
let pass = -1
let ghigh = -1
let gbias = -1
meas tran ifpk max v(ifp) from=65.8n to=66.8n
let ard = abs(rfd)
meas tran pass max ard from=66.0n to=66.6n
meas tran ghigh max v(xdut.ga1) from=66.0n to=66.6n
meas tran gbias avg v(xdut.ga1) from=56n to=60n
if (ifpk < 0) | (pass < 0) | (ghigh < 0) | (gbias < 0)
  let ok = 0
end

let idd = 1
meas tran idd avg i(vdd) from=56n to=60n
if idd > 0
  let ok = 0
end

* Switch threshold at the IF peak, by max-gm extrapolation at 50 mV drain-source.
* The overdrive is then gate high less IF peak less this threshold.
alter vts dc=ifpk
let vdrain = ifpk + 0.05
alter vtd dc=vdrain
dc vtg 0 1.4 0.005
let id = -i(vtd)
let gm = deriv(id)
let gmax = vecmax(gm)
let atmax = gm ge gmax
let vgm = vecmax(atmax*v(tg))
let idm = vecmax(atmax*id)
let vt = vgm - idm/gmax - 0.025 - tran1.ifpk
setplot tran1
let vt = dc1.vt

let out_pass = 1e3*pass
let out_bias = 1e3*gbias
let out_high = 1e3*ghigh
let out_ifpk = 1e3*ifpk
let out_vt = 1e3*vt
let out_od = 1e3*(ghigh - ifpk - vt)
let out_resid = 1e3*resid
let out_ratio = 20*log10(pass/resid)
let out_idd = -1e3*idd
if ok = 1
  echo "pass_mv = $&out_pass"
  echo "gate_bias_mv = $&out_bias"
  echo "gate_high_mv = $&out_high"
  echo "if_peak_mv = $&out_ifpk"
  echo "vt_body_mv = $&out_vt"
  echo "overdrive_mv = $&out_od"
  echo "resid_mv = $&out_resid"
  echo "resid_db = $&out_ratio"
  echo "idd_ma = $&out_idd"
else
  echo "mixer_pass: a measurement found no event, no figures printed"
end
.endc
.end
