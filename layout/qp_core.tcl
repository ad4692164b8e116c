# qp_core: the driver along the bottom, the mixer above it, the LO buffers
# mirrored about the axis above the mixer and the phase selector on top

load qp_core -quiet
box values 0 0 0 0

set axis 230.0
proc ax {offset} {
    global axis
    return [expr {$axis + $offset}]
}

set y_mix 125.0
set y_buffer 170.0
set y_ps 187.4

place qp_da xda 0 0
place qp_mixer xmix [ax -23.5] $y_mix
place qp_lobuf xlba [ax -4.8] $y_buffer h
place qp_lobuf xlbb [ax 4.8] $y_buffer
place qp_ps xps [ax -12.0] $y_ps

# OUT1 and OUT2 straight down on metal5 from the phase selector onto the
# buffer inputs, which stand right under the output joins
set y_in [expr {$y_buffer + 6.3}]
set y_out [expr {$y_ps + 17.0}]
foreach side {-1 1} {
    set x_out [ax [expr {$side * 5.3}]]
    via $x_out $y_out 4 5
    wire metal5 0.4 $x_out $y_out $x_out $y_in
}

# LOA and LOB on TopMetal1 from the outer edge of each buffer, down outside
# the mixer and into its LO pins
set y_lo_out [expr {$y_buffer + 6.3}]
set y_lo_in [expr {$y_mix + 18.4}]
foreach side {-1 1} {
    set x_via [ax [expr {$side * 14.0}]]
    set x_down [ax [expr {$side * 24.4}]]
    wire metal2 0.3 [ax [expr {$side * 11.9}]] $y_lo_out $x_via $y_lo_out
    via $x_via $y_lo_out 2 6
    wire metal6 1.7 $x_via $y_lo_out $x_down $y_lo_out
    wire metal6 1.7 $x_down $y_lo_out $x_down $y_lo_in
    wire metal6 1.7 $x_down $y_lo_in [ax [expr {$side * 22.65}]] $y_lo_in
}

# RF from the mixer to the driver
#
# RFP leaves the mixer left of the axis and RFN right of it. They cross once,
# RFP staying on metal4 and RFN dropping to metal3, so that below the crossing
# RFP runs on the right to INP and RFN on the left to INN. Each net then has
# the same length on each side of the axis, and VSS shields on metal4 flank
# the pair and run above the two arms.
set y_rf_top [expr {$y_mix + 0.4}]
set y_cross_p 121.0
set y_cross_n_high 122.5
set y_cross_n_low 119.5
set y_arm 116.0
set y_shield 117.4
set x_rf 2.6
set x_in 37.2
wire metal4 0.4 [ax -$x_rf] $y_rf_top [ax -$x_rf] $y_cross_p
wire metal4 0.4 [ax -$x_rf] $y_cross_p [ax $x_rf] $y_cross_p
wire metal4 0.4 [ax $x_rf] $y_cross_p [ax $x_rf] $y_arm
wire metal4 0.4 [ax $x_rf] $y_arm [ax $x_in] $y_arm
wire metal4 0.4 [ax $x_in] $y_arm [ax $x_in] 110.3

wire metal4 0.4 [ax $x_rf] $y_rf_top [ax $x_rf] $y_cross_n_high
via [ax $x_rf] $y_cross_n_high 3 4
wire metal3 0.4 [ax $x_rf] $y_cross_n_high $axis $y_cross_n_high
wire metal3 0.4 $axis $y_cross_n_high $axis $y_cross_n_low
wire metal3 0.4 $axis $y_cross_n_low [ax -$x_rf] $y_cross_n_low
via [ax -$x_rf] $y_cross_n_low 3 4
wire metal4 0.4 [ax -$x_rf] $y_cross_n_low [ax -$x_rf] $y_arm
wire metal4 0.4 [ax -$x_rf] $y_arm [ax -$x_in] $y_arm
wire metal4 0.4 [ax -$x_in] $y_arm [ax -$x_in] 110.3

set y_vss_mix [expr {$y_mix + 0.3}]
foreach offset {-5.2 5.2} {
    via [ax $offset] $y_vss_mix 1 4
    wire metal4 0.3 [ax $offset] $y_vss_mix [ax $offset] $y_shield
    wire metal4 0.3 [ax $offset] $y_shield [ax [expr {$offset < 0 ? -36.0 : 36.0}]] $y_shield
}
via $axis $y_vss_mix 1 4
wire metal4 0.3 $axis $y_vss_mix $axis 121.6

# PULSE into the mixer's IFP from the left, between VSS shields on metal3
# and under one on metal4; IFN to VSS on the mixer's ring
set y_pulse [expr {$y_mix + 1.9}]
set x_pulse [ax -40.0]
wire metal3 0.3 $x_pulse $y_pulse [ax -23.4] $y_pulse
foreach dy {-1.0 1.0} {
    set y [expr {$y_pulse + $dy}]
    wire metal3 0.3 $x_pulse $y [ax -23.2] $y
    via [ax -23.2] $y 1 3
    via $x_pulse $y 3 4
}
wire metal4 0.3 $x_pulse [expr {$y_pulse - 1.0}] $x_pulse [expr {$y_pulse + 1.0}]
rect metal4 $x_pulse [expr {$y_pulse - 0.6}] [ax -24.0] [expr {$y_pulse + 0.6}]
via [ax 23.2] [expr {$y_mix + 2.6}] 1 3

# D from the left, under the phase selector
set y_d [expr {$y_ps - 1.0}]
set x_d [ax -6.85]
wire metal2 0.3 $x_pulse $y_d $x_d $y_d
wire metal2 0.3 $x_d $y_d $x_d [expr {$y_ps + 0.15}]

# Supplies: a VDD and a VSS strap on metal3 right of the mixer, fed by every
# leaf's rails
set x_vdd [ax 32.0]
set x_vss [ax 34.0]
wire metal3 1.0 $x_vdd 109.0 $x_vdd [expr {$y_ps + 15.3}]
wire metal3 1.0 $x_vss 107.0 $x_vss [expr {$y_ps + 0.4}]

rect metal1 [ax 9.9] 108.5 [expr {$x_vdd + 0.5}] 109.5
via $x_vdd 109.0 1 3
rect metal3 [ax 23.5] [expr {$y_mix + 41.0}] [expr {$x_vdd + 0.5}] [expr {$y_mix + 41.8}]
rect metal1 [ax 23.4] [expr {$y_mix + 21.0}] [expr {$x_vss + 0.5}] [expr {$y_mix + 21.8}]
via $x_vss [expr {$y_mix + 21.4}] 1 3

foreach {net y x} [list VDD [expr {$y_buffer + 15.0}] $x_vdd VSS [expr {$y_buffer + 0.4}] $x_vss] {
    rect metal1 [ax -4.9] [expr {$y - 0.4}] [ax 4.9] [expr {$y + 0.4}]
    rect metal1 [ax 11.9] [expr {$y - 0.4}] [expr {$x + 0.5}] [expr {$y + 0.4}]
    via $x $y 1 3
}

set x_ps_vdd [ax 8.0]
via $x_ps_vdd [expr {$y_ps + 15.3}] 1 4
wire metal4 0.3 $x_ps_vdd [expr {$y_ps + 15.3}] $x_vdd [expr {$y_ps + 15.3}]
via $x_vdd [expr {$y_ps + 15.3}] 3 4
rect metal1 [ax 11.9] $y_ps [expr {$x_vss + 0.5}] [expr {$y_ps + 0.8}]
via $x_vss [expr {$y_ps + 0.4}] 1 3

# Shield arms to the VSS strap
via $x_vss $y_shield 3 4
wire metal4 0.3 [ax 36.0] $y_shield $x_vss $y_shield

# Ports in the order of the netlist: VDD VSS D LOP LON PULSE OUTP OUTN
pin VDD metal3 [expr {$x_vdd - 0.5}] 140.0 [expr {$x_vdd + 0.5}] 141.0
pin VSS metal3 [expr {$x_vss - 0.5}] 140.0 [expr {$x_vss + 0.5}] 141.0
pin D metal2 $x_pulse [expr {$y_d - 0.15}] [expr {$x_pulse + 0.4}] [expr {$y_d + 0.15}]
foreach {name offset} {LOP -11.5 LON 11.5} {
    set x [ax $offset]
    wire metal4 0.3 $x [expr {$y_ps + 45.3}] $x [expr {$y_ps + 47.3}]
    pin $name metal4 [expr {$x - 0.15}] [expr {$y_ps + 47.0}] [expr {$x + 0.15}] [expr {$y_ps + 47.45}]
}
pin PULSE metal3 $x_pulse [expr {$y_pulse - 0.15}] [expr {$x_pulse + 0.4}] [expr {$y_pulse + 0.15}]
pin OUTP metal6 [ax -26.0] 92.5 [ax -24.0] 94.5
pin OUTN metal6 [ax 24.0] 92.5 [ax 26.0] 94.5

# Nets that the transmitter benches probe, named as the matched extraction
# names them, so that the names hold when a layout fault breaks the match
proc probe {name layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
}
probe out1 metal5 [ax -5.3] $y_d
probe out2 metal5 [ax 5.3] $y_d
probe loa metal6 [ax -24.4] 160.0
probe lob metal6 [ax 24.4] 160.0
probe rfp metal4 [ax 20.0] $y_arm
probe rfn metal4 [ax -20.0] $y_arm
probe xps_vm metal3 $axis [expr {$y_ps + 38.5}]
foreach {name layer x y} {
    xmix_ga1 metal4 21.715 10.2
    xmix_ga2 metal2 22.735 8.8
    xmix_gb1 metal2 23.5 10.9
    xmix_gb2 metal3 22.225 9.5
    xmix_bias metal2 23.5 38.1
} {
    probe $name $layer [ax [expr {$x - 23.5}]] [expr {$y_mix + $y}]
}
foreach {name layer offset y} {
    xda_gp metal3 10.5 30.0
    xda_gn metal3 -10.5 30.0
    xda_s metal3 0 12.0
    xda_tg metal2 0 1.8
    xda_cg metal3 2.6 92.3
    xda_vg metal2 0 105.6
    xda_e metal3 -60.0 101.2
    xda_a metal3 -60.0 102.0
} {
    probe $name $layer [ax $offset] $y
}
