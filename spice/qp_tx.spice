* quoin-pulse transmitter top level

.subckt qp_tx VDD VSS CLK RST_N DATA MODE LOP LON VCTRL OUTP OUTN

* logic inputs through kit buffers
xbclk clk_b CLK VDD VSS sg13g2_buf_1
xbrst rst_b RST_N VDD VSS sg13g2_buf_1
xbdat data_b DATA VDD VSS sg13g2_buf_1
xbmod mode_b MODE VDD VSS sg13g2_buf_1

* qp_logic in Icarus; every bridge delay is set here, since XSPICE defaults to 1 ns
aread [clk_b rst_b data_b mode_b] [clk_d rst_d data_d mode_d] qp_read
alogic [clk_d rst_d data_d mode_d] [drt_d] qp_logic_core
awrite [drt_d] [drt_l] qp_write
.model qp_read adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* Clock to DRT register output of the routed logic (make flow); the kit buffers
* either side stand for the clock driver and drt's output buffer. A deck learns
* its corner only from the kit's model sections, so the delay is picked by the
* nFET oxide factor that mos_ss (1.04), mos_tt (1.0) and mos_ff (0.96) set, and
* sf and fs (1.02, 0.98) take the typical delay.
.include qp_logic_delays.spice
.param qp_logic_delay={sg13g2_lv_nmos_toxo > 1.03 ? qp_logic_delay_slow
+ : sg13g2_lv_nmos_toxo < 0.97 ? qp_logic_delay_fast : qp_logic_delay_typ}
.model qp_logic_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/qp_logic.vvp"] delay={qp_logic_delay}
.model qp_write dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=60p t_fall=60p

* logic output to the phase selector
xbdrt drt drt_l VDD VSS sg13g2_buf_2

* blocks
xpg VDD VSS CLK VCTRL pulse qp_pg
xcore VDD VSS drt LOP LON pulse OUTP OUTN qp_core

* tank inductors, 1.5 nH with 3.77 ohm (unloaded Q of 10 at 4 GHz)
ltankp VDD tankp 1.5n
rtankp tankp OUTP 3.77
ltankn VDD tankn 1.5n
rtankn tankn OUTN 3.77

* estimated wire loads outside the drawn core
xwclk CLK VSS cparasitic c=6f
xwdrt drt VSS cparasitic c=5f
xwpulse pulse VSS cparasitic c=8f
xwoutp OUTP VSS cparasitic c=15f
xwoutn OUTN VSS cparasitic c=15f

.ends qp_tx
