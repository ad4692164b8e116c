* qp_pg between its clock source and the real mixer and driver, with the pulse figures
.param vdd=1.2
.param vctrl=0.3

vdd vdd 0 {vdd}

* qp_pg on its own supply source for idd_ma
vddpg vdd vddpg 0

* clock, 400 MHz from 50 ohm
vclk clks 0 pulse(0 {vdd} 0.2n 62.5p 62.5p 1.1875n 2.5n)
rclk clks clk 50

* control voltage, one value at every corner
vvc vcs 0 {vctrl}
rvc vcs vctrl 50

xdut vddpg 0 clk vctrl pulse qp_pg

* LO, 0 dBm available on each side
vlop lops 0 sin(0 0.632 4g)
rlop lops lopc 50
clop lopc lop 2p
vlon lons 0 sin(0 0.632 4g 0 0 180)
rlon lons lonc 50
clon lonc lon 2p

* data held at '1'
vd ds 0 {vdd}
rd ds d 50

* load of PULSE: the drawn core with its tank, as in the top level
xcore vdd 0 d lop lon pulse outp outn qp_core

* tank inductors, 1.5 nH with 3.77 ohm
ltankp vdd tankp 1.5n
rtankp tankp outp 3.77
ltankn vdd tankn 1.5n
rtankn tankn outn 3.77

* wire loads outside the core
xwpulse pulse 0 cparasitic c=8f
xwoutp outp 0 cparasitic c=15f
xwoutn outn 0 cparasitic c=15f

* 100 ohm differential port, AC-coupled
cop outp op 10p
con outn on 10p
rport op on 100
rdcp op 0 10k
rdcn on 0 10k

.option method=gear reltol=1e-4
.save v(vdd) v(clk) v(pulse) v(xdut.nor) v(op) v(on) i(vddpg)
.tran 2.5p 44.5n 0 10p

.control
set num_threads=1
run

* Each half LO cycle a mixer switch connects an empty RF node to PULSE and
* leaves an 8 GHz sawtooth on it. The pulse figures are taken from PULSE
* averaged over one LO period (125 ps, centred), which removes the sawtooth
* exactly. The average is built from the running integral on a uniform time
* step, read 62.5 ps ahead and behind through two shifted copies.
linearize v(vdd) v(clk) v(pulse) v(xdut.nor) v(op) v(on) i(vddpg)
set base = $curplot
let charge = integ(v(pulse))
let ahead = time - 62.5p
let behind = time + 62.5p
setplot new
set plotahead = $curplot
let ahead = {$base}.ahead
let charge = {$base}.charge
setscale ahead
setplot new
set plotbehind = $curplot
let behind = {$base}.behind
let charge = {$base}.charge
setscale behind
setplot $base
let pav = (interpolate({$plotahead}.charge) - interpolate({$plotbehind}.charge))/125p

let vh = 0.5*v(vdd)[0]
let out = v(op) - v(on)

* A failed measure keeps its old value, so each event starts out of range and
* a figure is printed only when every event it uses was found.
foreach event tclk tclk2 tnor1 tnor2 tr10 tr90 tf90 tf10 tnext pk iavg
  let $event = -1
end
let omax = -10
let omin = 10
let tail = -10

* The pulse after the 17th clock edge (40.2 ns) is measured. The LO pin bias,
* the buffer self-bias and the mixer and driver coupling take up to 10 ns
* each to settle, and the qp_pg bias gates PD and VBP about 20 ns.
meas tran tclk when v(clk)=$&vh rise=17
meas tran tclk2 when v(clk)=$&vh rise=18
meas tran tnor1 when v(xdut.nor)=$&vh rise=1 td=$&tclk
meas tran tnor2 when v(xdut.nor)=$&vh fall=1 td=$&tnor1
meas tran iavg avg i(vddpg) from=$&tclk to=$&tclk2

* edges and width of the averaged PULSE
let pk_stop = tclk2 + 0.5n
meas tran pk max pav from=$&tclk to=$&pk_stop
let p10 = 0.1*pk
let p90 = 0.9*pk
meas tran tr10 when pav=$&p10 rise=1 td=$&tclk
meas tran tr90 when pav=$&p90 rise=1 td=$&tclk
meas tran tf90 when pav=$&p90 fall=1 td=$&tr90
meas tran tf10 when pav=$&p10 fall=1 td=$&tr90
meas tran tnext when pav=$&p10 rise=1 td=$&tf10

* tail_pct is the highest raw PULSE in the gap, which runs from 0.1 ns after
* the 10% fall to 0.1 ns before the next 10% rise
let gap_start = tf10 + 0.1n
let gap_stop = tnext - 0.1n
meas tran tail max v(pulse) from=$&gap_start to=$&gap_stop

* port output over the pulse and its gap
meas tran omax max out from=$&tclk to=$&tnext
meas tran omin min out from=$&tclk to=$&tnext

let missing = 0
if tclk > 0 & tnor1 > tclk & tnor2 > tnor1
  let delta_ns = (tnor2 - tnor1)*1e9
  echo "delta_ns = $&delta_ns"
else
  let missing = missing + 1
end
if tclk > 0 & pk > 0 & tr10 > tclk & tr90 > tr10
  let rise_ns = (tr90 - tr10)*1e9
  let start_ns = (tr10 - tclk)*1e9
  echo "rise_ns = $&rise_ns"
  echo "start_ns = $&start_ns"
else
  let missing = missing + 1
end
if tr10 > tclk & tf90 > tr10 & tf10 > tf90 & tnext > tf10 & tail > -1
  let fall_ns = (tf10 - tf90)*1e9
  let width_ns = (tf10 - tr10)*1e9
  let end_ns = (tf10 - tclk)*1e9
  let tail_pct = 100*tail/pk
  echo "fall_ns = $&fall_ns"
  echo "width_ns = $&width_ns"
  echo "end_ns = $&end_ns"
  echo "tail_pct = $&tail_pct"
else
  let missing = missing + 1
end
if tclk2 > tclk & pk > 0 & iavg > 0 & tnext > tclk & omax > omin
  let peak_mv = pk*1e3
  let idd_ma = iavg*1e3
  let out_vpp_mv = (omax - omin)*1e3
  echo "peak_mv = $&peak_mv"
  echo "idd_ma = $&idd_ma"
  echo "out_vpp_mv = $&out_vpp_mv"
else
  let missing = missing + 1
end
if missing > 0
  echo "pg_timing: $&missing groups of pulse events not found"
end
.endc
.end
