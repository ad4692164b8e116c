# qp_mixer: switch quad at the bottom, coupling capacitors and bias resistors above

load qp_mixer -quiet
box values 0 0 0 0

set width 47.0
set height 41.8
set axis [expr {$width / 2.0}]

# Rails: VSS ring on metal1, VDD on metal3 along the top
rect metal1 0 0 $width 0.6
rect metal1 0 41.0 $width $height
rect metal1 0 0 0.6 $height
rect metal1 [expr {$width - 0.6}] 0 $width $height
rect psd 0.8 0.15 [expr {$width - 0.8}] 0.45
rect psc 0.9 0.22 [expr {$width - 0.9}] 0.38
rect psd 0.8 41.25 [expr {$width - 0.8}] 41.55
rect psc 0.9 41.32 [expr {$width - 0.9}] 41.48
rect metal3 0 41.0 $width $height

# Switch quad: one row of eight 3 um fingers, common-centroid. Strips from
# left to right: IFP RFP IFN RFN IFP RFN IFN RFP IFP, gates: GA1 GB2 GA2 GB1
# GB1 GA2 GB2 GA1. Every RF strip sits between one A gate and one B gate.
set y_diff 4.8
nmos XSW $axis [expr {$y_diff + 1.595}] 3 8 top conn_gates 0
proc strip {k} {
    global axis
    return [expr {$axis + ($k - 4) * 0.51}]
}
proc gate {k} {
    global axis
    return [expr {$axis + ($k - 3.5) * 0.51}]
}

# IF strips drop on metal2, RF strips on metal1, to buses on metal3
set bus {IFP 1.9 IFN 2.6 RFN 3.3 RFP 4.0}
foreach k {0 1 2 3 4 5 6 7 8} net {IFP RFP IFN RFN IFP RFN IFN RFP IFP} {
    set x [strip $k]
    set y [dict get $bus $net]
    if {$k % 2 == 0} {
        rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$y_diff + 0.1}]
        via $x $y 2 3
    } else {
        rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$y_diff + 0.1}]
        via $x $y 1 3
    }
}
wire metal3 0.3 [expr {$axis - 3.2}] 1.9 [expr {$axis + 3.2}] 1.9
wire metal3 0.3 [expr {$axis - 3.2}] 2.6 [expr {$axis + 3.2}] 2.6
wire metal3 0.3 [expr {$axis - 2.6}] 4.0 [strip 7] 4.0
wire metal3 0.3 [strip 3] 3.3 [expr {$axis + 2.6}] 3.3

# RF outputs down to the bottom edge on metal4, one each side of the axis
via [expr {$axis - 2.6}] 4.0 3 4
via [expr {$axis + 2.6}] 3.3 3 4
wire metal4 0.4 [expr {$axis - 2.6}] 0.2 [expr {$axis - 2.6}] 4.0
wire metal4 0.4 [expr {$axis + 2.6}] 0.2 [expr {$axis + 2.6}] 3.3

# Gates: pads on top, each pair joined on its own metal, GB1 in the middle
set y_pad [expr {$y_diff + 3 + 0.14}]
set levels {GA2 8.8 GB2 9.5 GA1 10.2 GB1 10.9}
rect metal1 [expr {[gate 3] - 0.08}] $y_pad [expr {[gate 4] + 0.08}] [expr {$y_pad + 0.16}]
rect metal1 [expr {$axis - 0.1}] $y_pad [expr {$axis + 0.1}] 10.9
via $axis 10.9 1 2
foreach {net pair top} {GA2 {2 5} 2 GB2 {1 6} 3 GA1 {0 7} 4} {
    set y [dict get $levels $net]
    foreach k $pair {
        rect metal1 [expr {[gate $k] - 0.08}] $y_pad [expr {[gate $k] + 0.08}] $y
        via [gate $k] $y 1 $top
    }
    wire metal$top 0.3 [gate [lindex $pair 0]] $y [gate [lindex $pair 1]] $y
}

# Coupling capacitors, A on the left and B on the right, bottom plates to the gates
set cap_x [expr {$axis - 7.6}]
set row_low 18.4
set row_high 31.6
cmim XCA2 $cap_x $row_low 11
cmim XCA1 $cap_x $row_high 11
cmim XCB2 [expr {$width - $cap_x}] $row_low 11
cmim XCB1 [expr {$width - $cap_x}] $row_high 11

# Bias resistors, each three segments in series (58 um in all), gate end at the bottom
set lengths {19.335 19.335 19.33}
set y_res 22.0
proc res_end {length side} {
    global y_res
    return [expr {$y_res + $side * ($length / 2.0 + 0.24)}]
}
set top [res_end 19.335 1]
set bottom [res_end 19.335 -1]
foreach {name side} {A -1 B 1} {
    foreach {number first} {1 15.5 2 19.1} {
        set xs {}
        foreach segment {0 1 2} {
            set x [expr {$axis + $side * ($first + 1.2 * $segment)}]
            lappend xs $x
            rppd XR$name${number}_$segment $x $y_res [lindex $lengths $segment]
        }
        wire metal2 0.36 [lindex $xs 0] $top [lindex $xs 1] $top
        wire metal2 0.36 [lindex $xs 1] $bottom [lindex $xs 2] $bottom
        wire metal2 0.3 [lindex $xs 2] [res_end 19.33 1] [lindex $xs 2] 38.1
        dict set gate_end $name$number [lindex $xs 0]
    }
}

# GA2: metal2 left to CA2 and to RA2
set y [dict get $levels GA2]
set x_end [dict get $gate_end A2]
wire metal2 0.3 [gate 5] $y $x_end $y
wire metal2 0.3 $cap_x $y $cap_x 11.5
via $cap_x 11.5 2 5
rect metal5 [expr {$cap_x - 0.3}] 11.2 [expr {$cap_x + 0.3}] 12.35
wire metal2 0.3 $x_end $y $x_end $bottom

# GB2: metal3 right to CB2 and to RB2
set y [dict get $levels GB2]
set x_cap [expr {$width - $cap_x}]
set x_end [dict get $gate_end B2]
wire metal3 0.3 [gate 1] $y $x_end $y
wire metal3 0.3 $x_cap $y $x_cap 11.5
via $x_cap 11.5 3 5
rect metal5 [expr {$x_cap - 0.3}] 11.2 [expr {$x_cap + 0.3}] 12.35
via $x_end $y 2 3
wire metal2 0.3 $x_end $y $x_end $bottom

# GA1: metal4 left, up the outside of CA to its tab, and to RA1
set y [dict get $levels GA1]
set x_up [expr {$axis - 14.5}]
set x_end [dict get $gate_end A1]
wire metal4 0.3 [gate 0] $y $x_end $y
wire metal4 0.3 $x_up $y $x_up $row_high
via $x_up $row_high 4 5
rect metal5 [expr {$x_up - 0.3}] [expr {$row_high - 0.3}] [expr {$axis - 13.65}] [expr {$row_high + 0.3}]
via $x_end $y 2 4
wire metal2 0.3 $x_end $y $x_end $bottom

# GB1: metal2 right, up the outside of CB on metal4, and to RB1
set y [dict get $levels GB1]
set x_up [expr {$axis + 14.5}]
set x_end [dict get $gate_end B1]
wire metal2 0.3 $axis $y $x_end $y
via $x_up $y 2 4
wire metal4 0.3 $x_up $y $x_up $row_high
via $x_up $row_high 4 5
rect metal5 [expr {$axis + 13.65}] [expr {$row_high - 0.3}] [expr {$x_up + 0.3}] [expr {$row_high + 0.3}]
wire metal2 0.3 $x_end $y $x_end $bottom

# LO to the top plates on TopMetal1, LOA from the left edge and LOB from the right
foreach x [list $cap_x [expr {$width - $cap_x}]] {
    wire metal6 1.7 $x $row_low $x $row_high
}
set y_lo $row_low
wire metal6 1.7 0.85 $y_lo $cap_x $y_lo
wire metal6 1.7 [expr {$width - $cap_x}] $y_lo [expr {$width - 0.85}] $y_lo

# Replica: RREP from VDD, MREP as a diode, BIAS along the top to the resistors
wire metal2 0.3 [expr {$axis - 21.5}] 38.1 [expr {$axis + 21.5}] 38.1
rppd XRREP $axis 39.6 10 90
wire metal2 0.3 [expr {$axis - 5.24}] 39.6 [expr {$axis - 5.24}] 41.4
via [expr {$axis - 5.24}] 41.4 2 3
nmos XMREP [expr {$axis + 7.0}] 39.505 2 1 bottom
wire metal2 0.3 [expr {$axis + 5.24}] 39.6 [expr {$axis + 6.745}] 39.6
rect metal2 [expr {$axis + 6.645}] 38.1 [expr {$axis + 6.845}] 39.6
via [expr {$axis + 7.0}] 38.2 1 2
rect metal1 [expr {$axis + 7.255 - 0.13}] 40.5 [expr {$axis + 7.255 + 0.13}] 41.1

# Ports in the order of the schematic: VDD VSS LOA LOB IFP IFN RFP RFN
pin VDD metal3 0 41.0 $width $height
pin VSS metal1 0 0 $width 0.6
pin LOA metal6 0 [expr {$y_lo - 0.85}] 1.7 [expr {$y_lo + 0.85}]
pin LOB metal6 [expr {$width - 1.7}] [expr {$y_lo - 0.85}] $width [expr {$y_lo + 0.85}]
pin IFP metal3 0 1.75 [expr {$axis - 3.2}] 2.05
pin IFN metal3 [expr {$axis + 3.2}] 2.45 $width 2.75
pin RFP metal4 [expr {$axis - 2.8}] 0 [expr {$axis - 2.4}] 0.4
pin RFN metal4 [expr {$axis + 2.4}] 0 [expr {$axis + 2.8}] 0.4

# Net names for the extraction
foreach {net layer x y} [list GA1 metal4 [gate 0] 10.2 GA2 metal2 [gate 2] 8.8 \
        GB1 metal2 $axis 10.9 GB2 metal3 [gate 1] 9.5 BIAS metal2 $axis 38.1] {
    box values $x $y $x $y
    label $net c $layer
}
