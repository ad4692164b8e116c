qp_da bias reference loop gain and phase margin
.param vdd=1.2

* quiet mixer estimate ahead, tank and port behind
.include da_load.spice
rmp rfp 0 200
rmn rfn 0 200

* Test currents into B (the gate of MNG) and E (its drain). Nothing is cut, so
* the operating point is the real one. The return path from E to B runs through
* MPR and MNS and is active, so it cannot be split off as a reciprocal rest the
* way lobuf_loop does. The return ratio is taken for the whole transadmittance
* y21 from B to E instead (MNG's gm and a few fF of gate-drain capacitance),
* which gives -y12*y21/(y11*y22) from the 2x2 admittance at B and E.
ib 0 xda.b dc 0 ac 1
ie 0 xda.e dc 0 ac 0

.control
set num_threads=1
ac dec 40 10k 10g
alter ib ac=0
alter ie ac=1
ac dec 40 10k 10g

let z11 = ac1.v(xda.b)
let z21 = ac1.v(xda.e)
let z12 = ac2.v(xda.b)
let z22 = ac2.v(xda.e)
let det = z11*z22 - z12*z21
let y11 = z22/det
let y12 = -z12/det
let y21 = -z21/det
let y22 = z11/det
let loop = -y12*y21/(y11*y22)
let mag = abs(loop)
let phase = 180/pi*cph(loop)

* a measure that finds no crossing leaves these values, and no figure is printed
let ugf = -1
let phu = 1000
meas ac ugf when mag=1 fall=1
meas ac phu find phase when mag=1 fall=1
let dcgain = 20*log10(mag[0])
let out_pm = 180 + phu
let out_ugf = 1e-6*ugf
if (ugf > 0) & (phu < 999) & (mag[0] > 1) & (real(loop[0]) > 0)
  echo "pm_deg = $&out_pm"
  echo "ugf_mhz = $&out_ugf"
  echo "loop_gain_db = $&dcgain"
else
  echo "ref_loop: no unity-gain crossing of a negative loop, no figures printed"
end
.endc
.end
