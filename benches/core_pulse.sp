qp_core pulses, symmetry and residual LO into the tank and port
.param vdd=1.2
.param tper=2.5n
.param tedge=62.5p
.param tlead=40n
.param tstop={tlead+9*tper}

vdd vdd 0 {vdd}
xcore vdd 0 d lop lon pulse outp outn qp_core

* Frame clock for the measurement only; the core has no clock pin.
vclk clk 0 pulse(0 {vdd} {tper} {tedge} {tedge} {tper/2-tedge} {tper})
vrst rst 0 {vdd}
vmode mode 0 0

* D as the DRT register gives it, 0.25 ns after each clock rise, from 50 ohm.
* dref is the same pattern half a period earlier, as the register's input sees it.
.param d0=1 d1=0 d2=1 d3=1 d4=0 d5=0 d6=1 d7=0 d8=1
.func level(k) {vdd*(k)}
vd ds 0 pwl(0 0
+ {tlead+0.25n} 0 {tlead+0.25n+tedge} {level(d0)}
+ {tlead+1*tper+0.25n} {level(d0)} {tlead+1*tper+0.25n+tedge} {level(d1)}
+ {tlead+2*tper+0.25n} {level(d1)} {tlead+2*tper+0.25n+tedge} {level(d2)}
+ {tlead+3*tper+0.25n} {level(d2)} {tlead+3*tper+0.25n+tedge} {level(d3)}
+ {tlead+4*tper+0.25n} {level(d3)} {tlead+4*tper+0.25n+tedge} {level(d4)}
+ {tlead+5*tper+0.25n} {level(d4)} {tlead+5*tper+0.25n+tedge} {level(d5)}
+ {tlead+6*tper+0.25n} {level(d5)} {tlead+6*tper+0.25n+tedge} {level(d6)}
+ {tlead+7*tper+0.25n} {level(d6)} {tlead+7*tper+0.25n+tedge} {level(d7)}
+ {tlead+8*tper+0.25n} {level(d7)} {tlead+8*tper+0.25n+tedge} {level(d8)})
rd ds d 50
vdref dref 0 pwl(0 0
+ {tlead-0.5*tper} 0 {tlead-0.5*tper+tedge} {level(d0)}
+ {tlead+0.5*tper} {level(d0)} {tlead+0.5*tper+tedge} {level(d1)}
+ {tlead+1.5*tper} {level(d1)} {tlead+1.5*tper+tedge} {level(d2)}
+ {tlead+2.5*tper} {level(d2)} {tlead+2.5*tper+tedge} {level(d3)}
+ {tlead+3.5*tper} {level(d3)} {tlead+3.5*tper+tedge} {level(d4)}
+ {tlead+4.5*tper} {level(d4)} {tlead+4.5*tper+tedge} {level(d5)}
+ {tlead+5.5*tper} {level(d5)} {tlead+5.5*tper+tedge} {level(d6)}
+ {tlead+6.5*tper} {level(d6)} {tlead+6.5*tper+tedge} {level(d7)}
+ {tlead+7.5*tper} {level(d7)} {tlead+7.5*tper+tedge} {level(d8)})

* LO, 0 dBm available on each side, through 50 ohm and 2 pF
vlop lops 0 sin(0 0.632 4g)
rlop lops lopc 50
clop lopc lop 2p
vlon lons 0 sin(0 0.632 4g 0 0 180)
rlon lons lonc 50
clon lonc lon 2p

* IF pulse in every period, 1.3 to 2.1 ns after the clock rise at half height, with 0.45 ns
* 10-90% edges from tanh, through 150 ohm, since qp_pg clamps PULSE low between pulses
.param tif=0.205n
.func phase() {time - tper*floor(time/tper)}
bif ifs 0 v = 0.25*(tanh((phase() - 1.3n)/tif) - tanh((phase() - 2.1n)/tif))
rif ifs pulse 150

* tank inductors, 1.5 nH with 3.77 ohm
ltankp vdd tankp 1.5n
rtankp tankp outp 3.77
ltankn vdd tankn 1.5n
rtankn tankn outn 3.77

* 100 ohm differential port, AC-coupled
cop outp op 10p
con outn on 10p
rport op on 100
rdcp op 0 10k
rdcn on 0 10k

.option method=gear reltol=1e-4
.tran 1p {tstop} 0 5p
.save v(clk) v(rst) v(dref) v(mode) v(op) v(on) v(outp) v(outn) v(lop) v(lon) v(pulse)
+ v(xcore.out1) v(xcore.out2) v(xcore.loa) v(xcore.lob)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
run
let data = v(dref)
let out = v(op) - v(on)
let cm = (v(outp) + v(outn))/2
let out1 = v(xcore.out1)
let out2 = v(xcore.out2)
let loa = v(xcore.loa)
let lob = v(xcore.lob)
wrdata core_pulse.dat clk rst data mode out cm pulse out1 out2 lop lon loa lob
.endc
.end
