qp_pg pulse into the drawn core, as a sampled table for the model, after the 60 ns that the transmitter benches settle for
.param vctrl=0.3

vdd vdd 0 {vdd}

* clock and LO in the same phase as in the transmitter benches: LO zero crossing at each clock start
vclk clks 0 pulse(0 {vdd} 0.25n 62.5p 62.5p 1.1875n 2.5n)
rclk clks clk 50
vvc vcs 0 {vctrl}
rvc vcs vctrl 50

xdut vdd 0 clk vctrl pulse qp_pg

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

* load of PULSE: the drawn core with its tank and port
xcore vdd 0 d lop lon pulse outp outn qp_core
ltankp vdd tankp 1.5n
rtankp tankp outp 3.77
ltankn vdd tankn 1.5n
rtankn tankn outn 3.77
xwpulse pulse 0 cparasitic c=8f
xwoutp outp 0 cparasitic c=15f
xwoutn outn 0 cparasitic c=15f
cop outp op 10p
con outn on 10p
rport op on 100
rdcp op 0 10k
rdcn on 0 10k

.option method=gear reltol=1e-4
.save v(clk) v(pulse) v(op) v(on)
.tran 1p 70.5n 62.5n 5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
run
let out = v(op) - v(on)
let pulse = v(pulse)
wrdata pg.dat clk pulse out
rusage totiter traniter tranpoints
.endc
.end
