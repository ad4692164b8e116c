qp_mixer switch device: channel conductance against gate and source for the model

* one mixer switch, same size and fingers as in qp_mixer
vg g 0 0
vs s 0 0
vds d s 10m
xsw d g s 0 sg13_lv_nmos w=6u l=0.13u ng=2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
dc vg 0 1.4 0.01 vs 0 0.5 0.05
let gds = -i(vds)/0.01
let vgate = v(g)
let vsource = v(s)
wrdata switch.dat vgate vsource gds
.endc
.end
