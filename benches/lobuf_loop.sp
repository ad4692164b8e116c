LO buffer bias loop gain and phase margin: the self-biased trip-point replica in qp_ps
.param vdd=1.2

vdd vdd 0 {vdd}

* LO sources at their quiescent point, 0 dBm each side when running
vlop lops 0 dc 0 sin(0 0.632 4g)
rlop lops lopc 50
clop lopc lop 2p
vlon lons 0 dc 0 sin(0 0.632 4g 0 0 180)
rlon lons lonc 50
clon lonc lon 2p

* real source and load: the LO pins on VM, the buffers and the mixer gates behind
xdut vdd 0 vdd lop lon out1 out2 qp_ps
xba vdd 0 out1 loa qp_lobuf
xbb vdd 0 out2 lob qp_lobuf
xmx vdd 0 loa lob 0 0 rfp rfn qp_mixer

.include da_load.spice

* Test currents into the replica's input VM and output XR. Nothing is cut, so the
* operating point is the real one. The two runs give the 2x2 admittance of the
* loop at VM and XR. Its non-reciprocal part is the replica's transadmittance,
* and the loop gain is that times the passive transfer impedance from XR back to VM
* (the return ratio of the replica), with the LO pins and buffer inputs on VM.
iin 0 xdut.vm dc 0 ac 1
iout 0 xdut.xr dc 0 ac 0

.control
set num_threads=1
ac dec 40 100k 20g
alter iin ac=0
alter iout ac=1
ac dec 40 100k 20g

let z11 = ac1.v(xdut.vm)
let z21 = ac1.v(xdut.xr)
let z12 = ac2.v(xdut.vm)
let z22 = ac2.v(xdut.xr)
let det = z11*z22 - z12*z21
let y11 = z22/det
let y12 = -z12/det
let y21 = -z21/det
let y22 = z11/det
let gm = y21 - y12
let loop = gm*(-y12)/(y11*y22 - y12*y12)
let mag = abs(loop)
let phase = 180/pi*cph(loop)

let ugf = -1
let phu = 1000
meas ac ugf when mag=1 fall=1
meas ac phu find phase when mag=1 fall=1
let dcgain = 20*log10(mag[0])
let out_pm = 180 + phu
let out_ugf = 1e-6*ugf
if (ugf > 0) & (phu < 999) & (mag[0] > 1)
  echo "pm_deg = $&out_pm"
  echo "ugf_mhz = $&out_ugf"
  echo "loop_gain_db = $&dcgain"
else
  echo "lobuf_loop: no unity-gain crossing, no figures printed"
end
.endc
.end
