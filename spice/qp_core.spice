* quoin-pulse drawn core: phase selector, LO buffers, mixer and driver

.subckt qp_core VDD VSS D LOP LON PULSE OUTP OUTN
xps VDD VSS D LOP LON out1 out2 qp_ps
xlba VDD VSS out1 loa qp_lobuf
xlbb VDD VSS out2 lob qp_lobuf
xmix VDD VSS loa lob PULSE VSS rfp rfn qp_mixer
xda VDD VSS rfp rfn OUTP OUTN qp_da
.ends qp_core
