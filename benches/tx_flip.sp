quoin-pulse tx_flip: phase flips after reset, in both directions and after the longest run
.include ../spice/qp_tx.spice

.param vdd=1.2
.param tper=2.5n
.param tedge=62.5p
.param tlead=60n
.param tstop={tlead+19.5*tper}
.param vctrl=0.3
.param trst={4.5*tper}
.param tlo=0

* the first bit is the first flip after reset; seven ones are PRBS-7's longest run
.param d0=1 d1=1 d2=1 d3=1 d4=1 d5=1 d6=1 d7=0 d8=0 d9=0 d10=0 d11=0 d12=0
+ d13=1 d14=0 d15=1 d16=1 d17=0

vdd vdd 0 {vdd}
.include tx_common.spice

* DATA moves at falling clock edges; MODE stays low
vdat dats 0 pwl(0 0
+ {tlead-0.5*tper} 0 {tlead-0.5*tper+tedge} {d0*vdd}
+ {tlead+0.5*tper} {d0*vdd} {tlead+0.5*tper+tedge} {d1*vdd}
+ {tlead+1.5*tper} {d1*vdd} {tlead+1.5*tper+tedge} {d2*vdd}
+ {tlead+2.5*tper} {d2*vdd} {tlead+2.5*tper+tedge} {d3*vdd}
+ {tlead+3.5*tper} {d3*vdd} {tlead+3.5*tper+tedge} {d4*vdd}
+ {tlead+4.5*tper} {d4*vdd} {tlead+4.5*tper+tedge} {d5*vdd}
+ {tlead+5.5*tper} {d5*vdd} {tlead+5.5*tper+tedge} {d6*vdd}
+ {tlead+6.5*tper} {d6*vdd} {tlead+6.5*tper+tedge} {d7*vdd}
+ {tlead+7.5*tper} {d7*vdd} {tlead+7.5*tper+tedge} {d8*vdd}
+ {tlead+8.5*tper} {d8*vdd} {tlead+8.5*tper+tedge} {d9*vdd}
+ {tlead+9.5*tper} {d9*vdd} {tlead+9.5*tper+tedge} {d10*vdd}
+ {tlead+10.5*tper} {d10*vdd} {tlead+10.5*tper+tedge} {d11*vdd}
+ {tlead+11.5*tper} {d11*vdd} {tlead+11.5*tper+tedge} {d12*vdd}
+ {tlead+12.5*tper} {d12*vdd} {tlead+12.5*tper+tedge} {d13*vdd}
+ {tlead+13.5*tper} {d13*vdd} {tlead+13.5*tper+tedge} {d14*vdd}
+ {tlead+14.5*tper} {d14*vdd} {tlead+14.5*tper+tedge} {d15*vdd}
+ {tlead+15.5*tper} {d15*vdd} {tlead+15.5*tper+tedge} {d16*vdd}
+ {tlead+16.5*tper} {d16*vdd} {tlead+16.5*tper+tedge} {d17*vdd}
+ {tlead+17.5*tper} {d17*vdd} {tlead+17.5*tper+tedge} 0)
vmod mods 0 0

.option method=gear reltol=1e-4
.tran 1p {tstop} 0 5p
.save v(clk) v(rst_n) v(data) v(mode) v(op) v(on) v(outp) v(outn) v(lop) v(lon)
+ v(xtx.pulse) v(xtx.xcore.out1) v(xtx.xcore.out2) v(xtx.xcore.loa) v(xtx.xcore.lob)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
run
rusage time
let rst = v(rst_n)
let out = v(op) - v(on)
let cm = (v(outp) + v(outn))/2
let pulse = v(xtx.pulse)
let out1 = v(xtx.xcore.out1)
let out2 = v(xtx.xcore.out2)
let loa = v(xtx.xcore.loa)
let lob = v(xtx.xcore.lob)
wrdata tx_flip.dat clk rst data mode out cm pulse out1 out2 lop lon loa lob
.endc
.end
