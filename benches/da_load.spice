* qp_da as the mixer's load, with its tank and port, on a supply of its own

vdda vdda 0 {vdd}
xda vdda 0 rfp rfn outp outn qp_da
ltankp vdda tankp 1.5n
rtankp tankp outp 3.77
ltankn vdda tankn 1.5n
rtankn tankn outn 3.77
cop outp op 10p
con outn on 10p
rport op on 100
rdcp op 0 10k
rdcn on 0 10k
