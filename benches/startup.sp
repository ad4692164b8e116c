* quoin-pulse startup body: the supply ramps in 20 ns with the clock running
* The startup command runs it twice, with tlo = 0 and tlo = 150 ns.

.param tper=2.5n
.param tedge=62.5p
.param trst={12.5*tper}
.param tstop=300n
.param vctrl=0.3

vdd vdd 0 pwl(0 0 20n {vdd})
.include tx_common.spice
* DATA held at '1' and MODE low, so no phase flip moves the per-period means
vdat dats 0 pwl(0 0 20n {vdd})
vmod mods 0 0

.option method=gear reltol=1e-4
.tran 1p {tstop} 0 5p
