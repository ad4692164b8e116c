# qp_ps: driver row below, transmission gates above, LO pin bias at the sides

load qp_ps -quiet
box values 0 0 0 0

set width 22.0
set axis [expr {$width / 2.0}]

# Diffusion origin of a MOS device from the bottom edge of its diffusion
proc origin {bottom finger gate} {
    return [expr {$bottom + $finger / 2.0 + ($gate eq "top" ? 0.095 : -0.095)}]
}

# Driver row: VSS rail at the bottom, VDD rail shared with the gates above
set y_nd 1.3
set y_pd 14.4
set y_mid 7.2
set y_db 8.0
rect metal1 0 0 $width 0.8
rect metal1 0.9 14.9 [expr {$width - 0.9}] 15.7
rect psd 3.4 0.25 13.4 0.55
rect psc 3.5 0.32 13.3 0.48
rect nwell 3.9 8.59 15.8 22.7
rect nsd 4.2 15.15 15.5 15.45
rect nsc 4.3 15.22 15.4 15.38

# Inverters D to DN, DN to DB and DB to SB, each fed from the left on via1
set c1 [expr {$axis - 6.26}]
set c2 [expr {$c1 + 2.3}]
set c3 [expr {$c2 + 2.3}]
set c4 [expr {$c3 + 2.3}]
set inverters [list \
    IA $c1 3.0 1 2.0 1 \
    IB $c2 5.0 2 3.0 2 \
    SB $c3 5.5 2 5.0 1]
# Two-finger devices share their middle strip as drain, as in qp_lobuf.
set middle_drain {viasrc 100 viadrn 0}
foreach {name x wp np wn nn} $inverters {
    nmos XM${name}N $x [origin $y_nd $wn top] $wn $nn top {*}[expr {$nn == 2 ? $middle_drain : {}}]
    pmos XM${name}P $x [origin [expr {$y_pd - $wp}] $wp bottom] $wp $np bottom {*}[expr {$np == 2 ? $middle_drain : {}}]
    set drains {}
    foreach {fingers bottom top} [list $nn $y_nd [expr {$y_nd + $wn}] $np [expr {$y_pd - $wp}] $y_pd] {
        set sources [expr {$fingers == 1 ? {0.255} : {-0.51 0.51}}]
        foreach dx [expr {$fingers == 1 ? {-0.255} : {0}}] {
            rect metal2 [expr {$x + $dx - 0.15}] [expr {max($bottom + 0.05, $y_mid - 0.15)}] \
                [expr {$x + $dx + 0.15}] [expr {min($top - 0.05, $y_mid + 0.15)}]
            lappend drains [expr {$x + $dx}]
        }
        foreach dx $sources {
            if {$bottom < $y_mid} {
                rect metal1 [expr {$x + $dx - 0.15}] 0.7 [expr {$x + $dx + 0.15}] [expr {$bottom + 0.1}]
            } else {
                rect metal1 [expr {$x + $dx - 0.15}] [expr {$top - 0.1}] [expr {$x + $dx + 0.15}] 15.0
            }
        }
    }
    rect metal1 [expr {$x - 0.15}] [expr {$y_nd + $wn + 0.14}] [expr {$x + 0.15}] [expr {$y_pd - $wp - 0.14}]
    wire metal1 0.3 [expr {$x - 1.1}] $y_mid $x $y_mid
    via [expr {$x - 1.1}] $y_mid 1 2
    dict set outputs $name [lsort -real $drains]
}
wire metal2 0.3 [lindex [dict get $outputs IA] 0] $y_mid [expr {$c2 - 1.1}] $y_mid
wire metal2 0.3 [lindex [dict get $outputs IB] 0] $y_mid [expr {$c3 - 1.1}] $y_mid
wire metal2 0.3 [lindex [dict get $outputs SB] 0] $y_mid [lindex [dict get $outputs SB] end] $y_mid

# Always-on gate DB to S, outer strips S and middle strips DB on both devices
set mt {viasrc 100 viadrn 100}
nmos XMTN $c4 [origin $y_nd 2.0 top] 2.0 2 top {*}$mt
pmos XMTP $c4 [origin [expr {$y_pd - 3.0}] 3.0 bottom] 3.0 2 bottom {*}$mt
foreach dx {-0.51 0.51} {
    rect metal2 [expr {$c4 + $dx - 0.1}] [expr {$y_nd + 0.05}] [expr {$c4 + $dx + 0.1}] [expr {$y_pd - 0.05}]
}
rect metal2 [expr {$c4 - 0.61}] [expr {$y_mid - 0.15}] [expr {$c4 + 0.61}] [expr {$y_mid + 0.15}]
via $c4 [expr {$y_nd + 1.0}] 2 3
via $c4 [expr {$y_pd - 1.5}] 2 3
wire metal3 0.3 $c4 [expr {$y_nd + 1.0}] $c4 [expr {$y_pd - 1.5}]
via [expr {$c3 - 1.1}] $y_mid 2 3
wire metal3 0.3 [expr {$c3 - 1.1}] $y_mid [expr {$c3 - 1.1}] $y_db
wire metal3 0.3 [expr {$c3 - 1.1}] $y_db $c4 $y_db

# Its gates: the nMOS to VDD on the right, the pMOS to VSS on the left
rect metal1 [expr {$c4 + 0.4}] [expr {$y_nd + 2.14}] [expr {$c4 + 1.25}] [expr {$y_nd + 2.3}]
rect metal1 [expr {$c4 + 0.95}] [expr {$y_nd + 2.14}] [expr {$c4 + 1.25}] 15.0
rect metal1 [expr {$c4 - 1.25}] [expr {$y_pd - 3.3}] [expr {$c4 - 0.4}] [expr {$y_pd - 3.14}]
rect metal1 [expr {$c4 - 1.25}] 0.7 [expr {$c4 - 0.95}] [expr {$y_pd - 3.14}]

# S and SB go up on metal2 to the gate buses of the transmission gates
set y_sb 23.4
set y_s 24.2
set x_sb $c3
set x_s [expr {$c4 + 0.51}]
rect metal2 [expr {$x_sb - 0.1}] [expr {$y_pd - 0.5}] [expr {$x_sb + 0.1}] $y_sb
via $x_sb $y_sb 2 3
rect metal2 [expr {$x_s - 0.1}] [expr {$y_pd - 0.5}] [expr {$x_s + 0.1}] $y_s
via $x_s $y_s 2 4

# Transmission gates in mirrored pairs: each side is one pMOS and one nMOS of
# four fingers, the outer fingers of TG1/TG2 and the inner ones of TG4/TG3.
# Strips left: LOP OUT1 LON OUT1 LOP, right: LON OUT2 LOP OUT2 LON.
set y_tp 18.6
set y_tn 25.2
set tg {viasrc 100 viadrn 100 conn_gates 0}
set p_bus {LOP 17.7 OUT 17.0 LON 16.3}
set n_bus {LOP 28.6 OUT 29.3 LON 30.0}
foreach {side nets} {-1 {LOP OUT LON OUT LOP} 1 {LON OUT LOP OUT LON}} {
    set xc [expr {$axis + $side * 3.2}]
    pmos XTP[expr {$side < 0 ? "L" : "R"}] $xc [origin $y_tp 3.75 top] 3.75 4 top {*}$tg
    nmos XTN[expr {$side < 0 ? "L" : "R"}] $xc [origin $y_tn 2.5 bottom] 2.5 4 bottom {*}$tg

    # strips out to the buses, pMOS down and nMOS up
    foreach j {0 1 2 3 4} net $nets {
        set x [expr {$xc + ($j - 2) * 0.51}]
        set y [dict get $p_bus $net]
        rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$y_tp + 0.1}]
        via $x $y 2 3
        set y [dict get $n_bus $net]
        rect metal2 [expr {$x - 0.1}] [expr {$y_tn + 2.4}] [expr {$x + 0.1}] $y
        via $x $y 2 3
    }

    # gates: pMOS SB S S SB, nMOS S SB SB S; inner pairs bridged, each pair
    # taken from the finger nearer the axis on the pMOS and the other on the nMOS
    set g {}
    foreach k {0 1 2 3} {
        lappend g [expr {$xc + ($k - 1.5) * 0.51}]
    }
    if {$side < 0} {
        set inner_p 1
        set inner_n 2
    } else {
        set inner_p 2
        set inner_n 1
    }
    set pad_p [expr {$y_tp + 3.75 + 0.14}]
    set pad_n [expr {$y_tn - 0.14}]
    rect metal1 [expr {[lindex $g 1] - 0.08}] $pad_p [expr {[lindex $g 2] + 0.08}] [expr {$pad_p + 0.16}]
    rect metal1 [expr {[lindex $g 1] - 0.08}] [expr {$pad_n - 0.16}] [expr {[lindex $g 2] + 0.08}] $pad_n
    foreach k {0 3} {
        rect metal1 [expr {[lindex $g $k] - 0.08}] $pad_p [expr {[lindex $g $k] + 0.08}] $y_sb
        via [lindex $g $k] $y_sb 1 3
        rect metal1 [expr {[lindex $g $k] - 0.08}] $y_s [expr {[lindex $g $k] + 0.08}] $pad_n
        via [lindex $g $k] $y_s 1 4
    }
    set x [lindex $g $inner_p]
    rect metal1 [expr {$x - 0.08}] $pad_p [expr {$x + 0.08}] $y_s
    via $x $y_s 1 4
    set x [lindex $g $inner_n]
    rect metal1 [expr {$x - 0.08}] $y_sb [expr {$x + 0.08}] $pad_n
    via $x $y_sb 1 3

    # bridge neighbouring vias of one net
    foreach {y top pair} [list $y_s 4 [lsort -real [list [lindex $g $inner_p] [lindex $g [expr {$side < 0 ? 0 : 3}]]]] \
            $y_sb 3 [lsort -real [list [lindex $g $inner_n] [lindex $g [expr {$side < 0 ? 3 : 0}]]]]] {
        for {set metal 1} {$metal <= $top} {incr metal} {
            rect metal$metal [expr {[lindex $pair 0] - 0.19}] [expr {$y - 0.19}] \
                [expr {[lindex $pair 1] + 0.19}] [expr {$y + 0.19}]
        }
    }
}
wire metal3 0.3 [expr {$axis - 4.2}] $y_sb [expr {$axis + 4.2}] $y_sb
wire metal4 0.3 [expr {$axis - 4.2}] $y_s [expr {$axis + 4.2}] $y_s
rect psd 6.0 30.85 16.0 31.15
rect psc 6.1 30.92 15.9 31.08
rect metal1 0 30.6 $width 31.4
rect metal1 0 0 0.5 31.4
rect metal1 [expr {$width - 0.5}] 0 $width 31.4

# LO and output buses, joined up and down on metal4 at the sides
foreach bus [list $p_bus $n_bus] {
    wire metal3 0.3 [expr {$axis - 7.3}] [dict get $bus LOP] [expr {$axis + 5.3}] [dict get $bus LOP]
    wire metal3 0.3 [expr {$axis - 5.3}] [dict get $bus LON] [expr {$axis + 7.3}] [dict get $bus LON]
    wire metal3 0.3 [expr {$axis - 5.3}] [dict get $bus OUT] [expr {$axis - 2.69}] [dict get $bus OUT]
    wire metal3 0.3 [expr {$axis + 2.69}] [dict get $bus OUT] [expr {$axis + 5.3}] [dict get $bus OUT]
}
foreach side {-1 1} {
    set x [expr {$axis + $side * 5.3}]
    via $x [dict get $p_bus OUT] 3 4
    via $x [dict get $n_bus OUT] 3 4
    wire metal4 0.3 $x [dict get $p_bus OUT] $x [dict get $n_bus OUT]
}

# LO pin bias: RPB and RPT on the left, RNB and RNT on the right
foreach {side lo} {-1 LOP 1 LON} {
    set x_join [expr {$axis + $side * 7.3}]
    set x_low [expr {$axis + $side * 8.5}]
    set x_high [expr {$axis + $side * 9.7}]
    rppd XR${lo}B $x_low 9.74 17
    rppd XR${lo}T $x_high 24.04 17
    rect metal1 [expr {$x_low - 0.23}] 0.5 [expr {$x_low + 0.23}] 1.1
    rect metal2 [expr {$x_low - 0.18}] 0.8 [expr {$x_low + 0.18}] 1.3
    rect metal2 [expr {$x_high - 0.18}] 15.05 [expr {$x_high + 0.18}] 15.55
    wire metal2 0.3 $x_low 18.48 $x_join 18.48
    wire metal2 0.3 $x_high 32.78 $x_join 32.78
    via $x_join [dict get $p_bus $lo] 3 4
    via $x_join [dict get $n_bus $lo] 3 4
    via $x_join 18.48 2 4
    via $x_join 32.78 2 4
    wire metal4 0.3 $x_join [dict get $p_bus $lo] $x_join 32.78
}

# D in from the bottom edge
wire metal2 0.3 [expr {$c1 - 1.1}] 0.15 [expr {$c1 - 1.1}] $y_mid

# Ports in the order of the schematic: VDD VSS D LOP LON OUT1 OUT2
pin VDD metal1 0.9 14.9 [expr {$width - 0.9}] 15.7
pin VSS metal1 0 0 $width 0.8
pin D metal2 [expr {$c1 - 1.25}] 0 [expr {$c1 - 0.95}] 0.3
pin LOP metal4 [expr {$axis - 7.45}] 32.4 [expr {$axis - 7.15}] 32.9
pin LON metal4 [expr {$axis + 7.15}] 32.4 [expr {$axis + 7.45}] 32.9
pin OUT1 metal4 [expr {$axis - 5.45}] 22.0 [expr {$axis - 5.15}] 22.5
pin OUT2 metal4 [expr {$axis + 5.15}] 22.0 [expr {$axis + 5.45}] 22.5

# Net names for the extraction
foreach {net layer x y} [list DN metal2 [expr {$c2 - 1.1}] $y_mid DB metal3 $c4 $y_db \
        S metal4 $axis $y_s SB metal3 $axis $y_sb] {
    box values $x $y $x $y
    label $net c $layer
}
