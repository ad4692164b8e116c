quoin-pulse tx_prbs: eight DATA bits, then one PRBS-7 period
.include ../spice/qp_tx.spice

.param vdd=1.2
.param prf_mhz=400
.param tper={1u/prf_mhz}
.param tedge=62.5p
.param tlead=60n
.param tmode={tlead+7.5*tper}
.param tstop={tlead+137*tper}
.param vctrl=0.3
.param trst={4.5*tper}
.param tlo=0

* DATA pattern, one bit per period from tlead
.param d0=1 d1=0 d2=1 d3=1 d4=0 d5=0 d6=1 d7=0

vdd vdd 0 {vdd}
.include tx_common.spice

* DATA and MODE move at falling clock edges
vdat dats 0 pwl(0 0
+ {tlead-0.5*tper} 0 {tlead-0.5*tper+tedge} {d0*vdd}
+ {tlead+0.5*tper} {d0*vdd} {tlead+0.5*tper+tedge} {d1*vdd}
+ {tlead+1.5*tper} {d1*vdd} {tlead+1.5*tper+tedge} {d2*vdd}
+ {tlead+2.5*tper} {d2*vdd} {tlead+2.5*tper+tedge} {d3*vdd}
+ {tlead+3.5*tper} {d3*vdd} {tlead+3.5*tper+tedge} {d4*vdd}
+ {tlead+4.5*tper} {d4*vdd} {tlead+4.5*tper+tedge} {d5*vdd}
+ {tlead+5.5*tper} {d5*vdd} {tlead+5.5*tper+tedge} {d6*vdd}
+ {tlead+6.5*tper} {d6*vdd} {tlead+6.5*tper+tedge} {d7*vdd}
+ {tlead+7.5*tper} {d7*vdd} {tlead+7.5*tper+tedge} 0)
vmod mods 0 pwl(0 0 {tmode} 0 {tmode+tedge} {vdd})

.option method=gear reltol=1e-4
.tran 1p {tstop} 0 5p
.save v(clk) v(rst_n) v(data) v(mode) v(op) v(on) v(outp) v(outn) v(lop) v(lon) v(vdd) i(vdd)
+ v(xtx.pulse) v(xtx.xcore.out1) v(xtx.xcore.out2) v(xtx.xcore.loa) v(xtx.xcore.lob)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
run
* the CPU time of the transient, for the datasheet
rusage time
let rst = v(rst_n)
let out = v(op) - v(on)
let cm = (v(outp) + v(outn))/2
let pulse = v(xtx.pulse)
let out1 = v(xtx.xcore.out1)
let out2 = v(xtx.xcore.out2)
let loa = v(xtx.xcore.loa)
let lob = v(xtx.xcore.lob)
let idd = i(vdd)
wrdata tx_prbs.dat clk rst data mode out cm pulse out1 out2 lop lon loa lob vdd idd
.endc
.end
