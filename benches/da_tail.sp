qp_da tail current, steering and output swing, driven by a mixer estimate
.param vdd=1.2
.param period=2.5n sigma=0.326n peak=0.4 pulses=12
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
xdut vdd 0 inp inn outp outn qp_da

* tank coils, Q 10 at 4 GHz
vsp vdd lpa 0
lp lpa lpb 1.5n
rlp lpb outp 3.77
vsn vdd lna 0
ln lna lnb 1.5n
rln lnb outn 3.77

* AC-coupled 100 ohm port
ccp outp pp 10p
ccn outn pn 10p
rport pp pn 100
rfloat pn 0 1meg

* Estimate of qp_mixer, not the cell. Each RF node switches at 4 GHz between
* the IF pulse and ground, in antiphase, through about the switch resistance,
* so each input also carries half the pulse in common mode. The pulse is a
* Gaussian of 1.4 ns 10%-10% width, one per period, in periods 1 to 12.
vlo lo 0 pulse(0 1 0 25p 25p 100p 250p)
benv env 0 v = {peak}*exp(-pow(time-{period}*floor(time/{period})-{period/2},2)/(2*{sigma}*{sigma}))*u(time-{period})*u({period*(pulses+1)}-time)
bmp mp 0 v = v(env)*v(lo)
bmn mn 0 v = v(env)*(1-v(lo))
rmp mp inp 200
rmn mn inn 200

.control
set num_threads=1

* Saturation margin vds - vdsat of every device that carries the bias at the
* quiescent point (vsat of the kit's PSP model, positive when saturated), the
* least over each device's fingers. The diodes MPD, MND and MNR are saturated
* by construction and left out. benches/da_tail.sh writes the probe lines from
* the netlist, since an extraction renumbers the devices one finger each.
op
* probes: margins
compose margins values $&sat_mpr_mv $&sat_mps_mv $&sat_mpt_mv $&sat_mpg_mv $&sat_mng_mv $&sat_mns_mv $&sat_mtail_mv $&sat_minp_mv $&sat_minn_mv $&sat_mcp_mv $&sat_mcn_mv
let sat_min_mv = vecmin(margins)
echo "sat_mpr_mv = $&sat_mpr_mv"
echo "sat_mps_mv = $&sat_mps_mv"
echo "sat_mpt_mv = $&sat_mpt_mv"
echo "sat_mpg_mv = $&sat_mpg_mv"
echo "sat_mng_mv = $&sat_mng_mv"
echo "sat_mns_mv = $&sat_mns_mv"
echo "sat_mtail_mv = $&sat_mtail_mv"
echo "sat_minp_mv = $&sat_minp_mv"
echo "sat_minn_mv = $&sat_minn_mv"
echo "sat_mcp_mv = $&sat_mcp_mv"
echo "sat_mcn_mv = $&sat_mcn_mv"
echo "sat_min_mv = $&sat_min_mv"

save v(pp) v(pn) i(vsp) i(vsn) i(vdd)
* probes: saves
tran 2p 33n 0 2p

* The pause before the burst is the operating point, and frame k starts at
* k times 2.5 ns. The coils carry the whole tail current, since R1 and the
* capacitors carry no DC.
let vport = v(pp)-v(pn)
let icoil = i(vsp)+i(vsn)
meas tran first_max_v max vport from=2.5n to=5n
meas tran first_min_v min vport from=2.5n to=5n
meas tran last_max_v max vport from=30n to=32.5n
meas tran last_min_v min vport from=30n to=32.5n
meas tran coil_a avg icoil from=25n to=32.5n
meas tran supply_a avg i(vdd) from=25n to=32.5n

* steering from the channel currents, against the tail at the same instant
* probes: currents
let steer = abs(id_minp - id_minn)/id_mtail
meas tran steer_max max steer from=30n to=32.5n

let tail_ma = 1e3*coil_a
let vpp_mv = 1e3*(last_max_v-last_min_v)
let steer_pct = 100*steer_max
let first_mv = 1e3*(first_max_v-first_min_v)
let last_mv = vpp_mv
let idd_ma = -1e3*supply_a
echo "tail_ma = $&tail_ma"
echo "vpp_mv = $&vpp_mv"
echo "steer_pct = $&steer_pct"
echo "first_mv = $&first_mv"
echo "last_mv = $&last_mv"
echo "idd_ma = $&idd_ma"
.endc

.end
