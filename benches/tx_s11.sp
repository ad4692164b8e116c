quoin-pulse tx_s11: differential output impedance at the quiescent point
.include ../spice/qp_tx.spice

.param vdd=1.2
.param vctrl=0.3

vdd vdd 0 {vdd}
xtx vdd 0 clk rst_n data mode lop lon vctrl outp outn qp_tx

* inputs held at their idle levels through their source resistances
vclk clks 0 0
rclk clks clk 50
vrst rsts 0 {vdd}
rrst rsts rst_n 50
vdat dats 0 0
rdat dats data 50
vmod mods 0 0
rmod mods mode 50
vlop lops 0 0
rlop lops lopc 50
clop lopc lop 2p
vlon lons 0 0
rlon lons lonc 50
clon lonc lon 2p
vvc vcs 0 {vctrl}
rvc vcs vctrl 50

* 1 A into OUTP and out of OUTN, so v(outp) - v(outn) is the impedance
iport outn outp dc 0 ac 1

.option reltol=1e-4
.ac lin 201 3g 5g

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
run
let zr = real(v(outp) - v(outn))
let zi = imag(v(outp) - v(outn))
wrdata tx_s11.dat zr zi
.endc
.end
