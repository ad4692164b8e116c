qp_da small-signal: output network, input coupling and high-frequency gain, for the model

vdd vdd 0 {vdd}
xdut vdd 0 inp inn outp outn qp_da

* differential drive at the inputs, each side from 100 ohm, about the mixer's on-resistance
vin rfp 0 dc 0 ac 0
vinn rfn 0 dc 0 ac 0
rsp rfp inp 100
rsn rfn inn 100

ltankp vdd tankp 1.5n
rtankp tankp outp 3.77
ltankn vdd tankn 1.5n
rtankn tankn outn 3.77
xwoutp outp 0 cparasitic c=15f
xwoutn outn 0 cparasitic c=15f
cop outp op 10p
con outn on 10p
rport op on 100
rdcp op 0 10k
rdcn on 0 10k

* differential test current into OUTP and out of OUTN
iinj outn outp dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
op
let vg = v(xdut.vg)
echo "vg_bias = $&vg"

* output network seen by the driver's current
alter iinj acmag = 1
ac lin 401 1g 8g
let zr = real(v(op) - v(on))
let zi = imag(v(op) - v(on))
wrdata da_zout.dat zr zi

* differential drive at the driver's inputs, in series with the mixer's RF nodes
alter iinj acmag = 0
alter vin acmag = 0.5
alter vinn acmag = 0.5
alter vinn acphase = 180
ac lin 401 1g 8g
let kr = real((v(xdut.gp) - v(xdut.gn))/(v(inp) - v(inn)))
let ki = imag((v(xdut.gp) - v(xdut.gn))/(v(inp) - v(inn)))
let hr = real((v(op) - v(on))/(v(xdut.gp) - v(xdut.gn)))
let hi = imag((v(op) - v(on))/(v(xdut.gp) - v(xdut.gn)))
let yr = real(-i(vin)/(v(inp) - v(inn)))
let yi = imag(-i(vin)/(v(inp) - v(inn)))
wrdata da_ac.dat kr ki hr hi yr yi

* input coupling corner
ac dec 20 1meg 1g
let kr = real((v(xdut.gp) - v(xdut.gn))/(v(inp) - v(inn)))
let ki = imag((v(xdut.gp) - v(xdut.gn))/(v(inp) - v(inn)))
wrdata da_low.dat kr ki
.endc
.end
