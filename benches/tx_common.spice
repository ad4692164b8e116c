* quoin-pulse transmitter with its bench sources and port

xtx vdd 0 clk rst_n data mode lop lon vctrl outp outn qp_tx

* clock and reset from 50 ohm; RST_N moves at a falling clock edge
vclk clks 0 pulse(0 {vdd} {tper} {tedge} {tedge} {tper/2-tedge} {tper})
rclk clks clk 50
vrst rsts 0 pwl(0 0 {trst} 0 {trst+tedge} {vdd})
rrst rsts rst_n 50
rdat dats data 50
rmod mods mode 50

* LO, 0 dBm available on each side, through 50 ohm and 2 pF
vlop lops 0 sin(0 0.632 4g {tlo})
rlop lops lopc 50
clop lopc lop 2p
vlon lons 0 sin(0 0.632 4g {tlo} 0 180)
rlon lons lonc 50
clon lonc lon 2p

vvc vcs 0 {vctrl}
rvc vcs vctrl 50

* 100 ohm differential port, AC-coupled
cop outp op 10p
con outn on 10p
rport op on 100
rdcp op 0 10k
rdcn on 0 10k
