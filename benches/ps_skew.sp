qp_ps skew, duty and flip time through the LO buffers
.param vdd=1.2

vdd vdd 0 {vdd}

* LO, 0 dBm each side
vlop lops 0 sin(0 0.632 4g)
rlop lops lopc 50
clop lopc lop 2p
vlon lons 0 sin(0 0.632 4g 0 0 180)
rlon lons lonc 50
clon lonc lon 2p

* data through a kit buffer (ports X A VDD VSS), 50 ps edges, high from 60 to 70 ns
vdata dsrc 0 pulse(0 {vdd} 59.97n 62.5p 62.5p 10n 100n)
rdata dsrc dsrc50 50
xbd dsel dsrc50 vdd 0 sg13g2_buf_2

xps vdd 0 dsel lop lon out1 out2 qp_ps
xba vdd 0 out1 loa qp_lobuf
xbb vdd 0 out2 lob qp_lobuf
xmx vdd 0 loa lob 0 0 rfp rfn qp_mixer

.include da_load.spice

.option method=gear reltol=1e-4
.save v(vdd) v(loa) v(lob) v(dsel) i(vdd)
.tran 1p 80n

.control
set num_threads=1
run
let vh = 0.5*v(vdd)[0]
let period = 250p
let ok = 1
define wrap(x) (x - period*floor(x/period + 0.5))

* edge phase and duty in each state, both windows 3 ns after a flip
* D = 0 puts LON on LOA, whose rising zero crossings sit at 125 ps
foreach node loa lob
  foreach state 0 1
    if $state = 0
      let start = 73n
      let stop = 79.5n
      let ref = 125p
    else
      let start = 63n
      let stop = 69.5n
      let ref = 0
    end
    let k = 1
    let count = 0
    let sum = 0
    let high = 0
    let first = 0
    let rise = 0
    while rise < stop
      let rise = -1
      meas tran rise when v($node)=$&vh rise=$&k td=$&start
      if rise < 0
        let ok = 0
        break
      end
      if rise < stop
        let fall = -1
        meas tran fall when v($node)=$&vh fall=1 td=$&rise
        if fall < 0
          let ok = 0
          break
        end
        if count = 0
          let first = rise - ref
        end
        let sum = sum + wrap(rise - ref - first)
        let high = high + fall - rise
        let count = count + 1
      end
      let k = k + 1
    end
    let phase$node$state = wrap(first + sum/(count + (count = 0)))
    let duty$node$state = high/(count + (count = 0))/period
  end
end

* flip time: first edge on the new phase after D crosses 50%
let flip = 0
foreach edge rise fall
  let dedge = -1
  if $edge = rise
    meas tran dedge when v(dsel)=$&vh rise=1 td=58n
  else
    meas tran dedge when v(dsel)=$&vh fall=1 td=58n
  end
  if dedge < 0
    let ok = 0
  end
  foreach node loa lob
    if $edge = rise
      let ph = phase{$node}1
      let dt = duty{$node}1
    else
      let ph = phase{$node}0 + 125p
      let dt = duty{$node}0
    end
    let settled = 1
    foreach dir rise fall
      if $dir = fall
        let ph = ph + dt*period
      end
      let k = 1
      let found = 0
      while k < 12
        let tx = -1
        meas tran tx when v($node)=$&vh $dir=$&k td=$&dedge
        if tx < 0
          break
        end
        if abs(wrap(tx - ph)) < 30p
          let found = tx
          break
        end
        let k = k + 1
      end
      if found = 0
        let ok = 0
      end
      if (found > 0) & ((found < settled) | (settled = 1))
        let settled = found
      end
    end
    if settled - dedge > flip
      let flip = settled - dedge
    end
  end
end

let iavg = 1
meas tran iavg avg i(vdd) from=50n to=59.5n
if iavg > 0
  let ok = 0
end

let skew_loa = wrap(phaseloa1 - phaseloa0)
let skew_lob = wrap(phaselob1 - phaselob0)
let out_skew = 1e12*skew_loa
let out_skew_lob = 1e12*skew_lob
let out_duty = 100*0.5*(dutyloa0 + dutyloa1)
let out_duty_lob = 100*0.5*(dutylob0 + dutylob1)
let out_flip = 1e9*flip
let out_idd = -1e3*iavg
if ok = 1
  echo "skew_ps = $&out_skew"
  echo "skew_lob_ps = $&out_skew_lob"
  echo "duty_pct = $&out_duty"
  echo "duty_lob_pct = $&out_duty_lob"
  echo "flip_ns = $&out_flip"
  echo "idd_ma = $&out_idd"
else
  echo "ps_skew: an edge was not found, no figures printed"
end
.endc
.end
