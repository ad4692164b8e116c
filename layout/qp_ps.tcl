# qp_ps: driver row below, transmission gates above, LO pin bias and its replica on top

load qp_ps -quiet
box values 0 0 0 0

set width 24.0
set axis [expr {$width / 2.0}]

# Diffusion origin of a MOS device from the bottom edge of its diffusion
proc origin {bottom finger gate} {
    return [expr {$bottom + $finger / 2.0 + ($gate eq "top" ? 0.095 : -0.095)}]
}

# Driver row: VSS rail at the bottom, VDD rail shared with the gates above
set y_nd 1.3
set y_pd 14.4
set y_mid 6.9
set y_dn 7.7
rect metal1 0 0 $width 0.8
rect metal1 0.9 14.9 [expr {$width - 0.9}] 15.7
rect psd [expr {$axis - 7.2}] 0.25 [expr {$axis + 5.6}] 0.55
rect psc [expr {$axis - 7.1}] 0.32 [expr {$axis + 5.5}] 0.48
rect nwell [expr {$axis - 7.3}] 7.6 [expr {$axis + 7.3}] 22.7
rect nsd [expr {$axis - 7.0}] 15.15 [expr {$axis + 7.0}] 15.45
rect nsc [expr {$axis - 6.9}] 15.22 [expr {$axis + 6.9}] 15.38

# Inverters D to DN, DN to DB and DB to SB on the left, DT to S on the right.
# SB and S are mirror images about the axis and rise side by side to the
# gates, so every input comes in on via1 from the outer side.
set inverters [list \
    IA [expr {$axis - 5.75}] 3.0 2.0 -1 \
    IB [expr {$axis - 3.45}] 4.0 2.0 -1 \
    SB [expr {$axis - 1.15}] 6.0 3.0 -1 \
    S [expr {$axis + 1.15}] 5.0 4.0 1]

# Two-finger devices drain on their middle strip, as in qp_lobuf
set middle_drain {viasrc 100 viadrn 0}
foreach {name x wp wn side} $inverters {
    nmos XM${name}N $x [origin $y_nd $wn top] $wn 2 top {*}$middle_drain
    pmos XM${name}P $x [origin [expr {$y_pd - $wp}] $wp bottom] $wp 2 bottom {*}$middle_drain
    foreach dx {-0.51 0.51} {
        rect metal1 [expr {$x + $dx - 0.15}] 0.7 [expr {$x + $dx + 0.15}] [expr {$y_nd + 0.1}]
        rect metal1 [expr {$x + $dx - 0.15}] [expr {$y_pd - 0.1}] [expr {$x + $dx + 0.15}] 15.0
    }
    rect metal2 [expr {$x - 0.15}] [expr {$y_nd + $wn - 0.05}] [expr {$x + 0.15}] [expr {$y_pd - $wp + 0.05}]
    rect metal1 [expr {$x - 0.15}] [expr {$y_nd + $wn + 0.14}] [expr {$x + 0.15}] [expr {$y_pd - $wp - 0.14}]
    set x_in [expr {$x + $side * 1.1}]
    wire metal1 0.3 $x_in $y_mid $x $y_mid
    via $x_in $y_mid 1 2
    dict set column $name $x
    dict set input $name $x_in
}
wire metal2 0.3 [dict get $column IA] $y_mid [dict get $input IB] $y_mid
wire metal2 0.3 [dict get $column IB] $y_mid [dict get $input SB] $y_mid

# Always-on gate DN to DT right of S, middle strips DN and outer strips DT
set x_t [expr {$axis + 3.45}]
set mt {viasrc 100 viadrn 100}
nmos XMTN $x_t [origin $y_nd 2.0 top] 2.0 2 top {*}$mt
pmos XMTP $x_t [origin [expr {$y_pd - 3.0}] 3.0 bottom] 3.0 2 bottom {*}$mt
foreach dx {-0.51 0.51} {
    rect metal2 [expr {$x_t + $dx - 0.1}] [expr {$y_nd + 0.05}] [expr {$x_t + $dx + 0.1}] [expr {$y_pd - 0.05}]
}
wire metal2 0.3 [dict get $input S] $y_mid [expr {$x_t + 0.51}] $y_mid
via $x_t [expr {$y_nd + 1.0}] 2 3
via $x_t [expr {$y_pd - 1.5}] 2 3
wire metal3 0.3 $x_t [expr {$y_nd + 1.0}] $x_t [expr {$y_pd - 1.5}]

# DN crosses to the gate on metal3 from the drain of IA
set x_ia [dict get $column IA]
via $x_ia $y_dn 2 3
wire metal3 0.3 $x_ia $y_dn $x_t $y_dn

# MT's gates are both tied on its outer side, because the input of S takes
# the inner one. The nMOS goes up to VDD on metal2, the pMOS down to VSS on
# metal1.
set x_tie [expr {$x_t + 1.05}]
set y_tie [expr {$y_nd + 2.6}]
rect metal1 [expr {$x_t + 0.4}] [expr {$y_nd + 2.14}] [expr {$x_tie + 0.19}] [expr {$y_nd + 2.3}]
rect metal1 [expr {$x_tie - 0.19}] [expr {$y_nd + 2.14}] [expr {$x_tie + 0.19}] $y_tie
via $x_tie $y_tie 1 2
wire metal2 0.3 $x_tie $y_tie $x_tie 15.3
via $x_tie 15.3 1 2
rect metal1 [expr {$x_t + 0.4}] [expr {$y_pd - 3.3}] [expr {$x_t + 1.9}] [expr {$y_pd - 3.14}]
rect metal1 [expr {$x_t + 1.6}] 0.7 [expr {$x_t + 1.9}] [expr {$y_pd - 3.14}]

# S and SB rise on metal2 from their drains to the gate buses of the
# transmission gates, mirror images about the axis
set y_sb 23.4
set y_s 24.2
foreach {name y} [list SB $y_sb S $y_s] {
    set x [dict get $column $name]
    rect metal2 [expr {$x - 0.1}] [expr {$y_pd - 0.5}] [expr {$x + 0.1}] $y
    via $x $y 2 3
}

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
        via [lindex $g $k] $y_s 1 3
    }
    set x [lindex $g $inner_p]
    rect metal1 [expr {$x - 0.08}] $pad_p [expr {$x + 0.08}] $y_s
    via $x $y_s 1 3
    set x [lindex $g $inner_n]
    rect metal1 [expr {$x - 0.08}] $y_sb [expr {$x + 0.08}] $pad_n
    via $x $y_sb 1 3

    # bridge neighbouring vias of one net
    foreach {y pair} [list $y_s [lsort -real [list [lindex $g $inner_p] [lindex $g [expr {$side < 0 ? 0 : 3}]]]] \
            $y_sb [lsort -real [list [lindex $g $inner_n] [lindex $g [expr {$side < 0 ? 3 : 0}]]]]] {
        for {set metal 1} {$metal <= 3} {incr metal} {
            rect metal$metal [expr {[lindex $pair 0] - 0.19}] [expr {$y - 0.19}] \
                [expr {[lindex $pair 1] + 0.19}] [expr {$y + 0.19}]
        }
    }
}

# Both select buses on metal3, so S and SB see the same wiring
wire metal3 0.3 [expr {$axis - 4.2}] $y_sb [expr {$axis + 4.2}] $y_sb
wire metal3 0.3 [expr {$axis - 4.2}] $y_s [expr {$axis + 4.2}] $y_s
rect psd [expr {$axis - 5.0}] 30.85 [expr {$axis + 5.0}] 31.15
rect psc [expr {$axis - 4.9}] 30.92 [expr {$axis + 4.9}] 31.08
rect metal1 0 30.6 $width 31.4
rect metal1 0 0 0.5 31.4
rect metal1 [expr {$width - 0.5}] 0 $width 31.4

# LO and output buses, with the LO joins up the outer edges to the pins
set x_lo 11.5
foreach bus [list $p_bus $n_bus] {
    wire metal3 0.3 [expr {$axis - $x_lo}] [dict get $bus LOP] [expr {$axis + 5.3}] [dict get $bus LOP]
    wire metal3 0.3 [expr {$axis - 5.3}] [dict get $bus LON] [expr {$axis + $x_lo}] [dict get $bus LON]
    wire metal3 0.3 [expr {$axis - 5.3}] [dict get $bus OUT] [expr {$axis - 2.69}] [dict get $bus OUT]
    wire metal3 0.3 [expr {$axis + 2.69}] [dict get $bus OUT] [expr {$axis + 5.3}] [dict get $bus OUT]
}
foreach side {-1 1} {
    set x [expr {$axis + $side * 5.3}]
    via $x [dict get $p_bus OUT] 3 4
    via $x [dict get $n_bus OUT] 3 4
    wire metal4 0.3 $x [dict get $p_bus OUT] $x [dict get $n_bus OUT]
}

# Replica of one finger of qp_lobuf's first stage, drawn as that stage is,
# on the VSS rail of the gates with its own VDD rail above
set y_rn 31.9
set w_rn 2.0
set y_rp 35.3
set y_rmid 34.65
set y_rvdd 39.2
nmos XMRN $axis [origin $y_rn $w_rn top] $w_rn 1 top
pmos XMRP $axis [origin $y_rp 3.0 bottom] 3.0 1 bottom
rect metal1 [expr {$axis + 0.105}] 31.3 [expr {$axis + 0.405}] [expr {$y_rn + 0.1}]
rect metal1 [expr {$axis + 0.105}] [expr {$y_rp + 2.9}] [expr {$axis + 0.405}] [expr {$y_rvdd - 0.3}]
rect metal1 [expr {$axis - 0.15}] [expr {$y_rn + $w_rn + 0.14}] [expr {$axis + 0.15}] [expr {$y_rp - 0.14}]
wire metal1 0.3 [expr {$axis - 1.1}] $y_rmid $axis $y_rmid
rect metal2 [expr {$axis - 0.355}] [expr {$y_rn + $w_rn - 0.05}] [expr {$axis - 0.155}] [expr {$y_rp + 0.05}]
rect nwell [expr {$axis - 6.8}] 34.6 [expr {$axis + 6.8}] 39.9
rect metal1 [expr {$axis - 6.6}] [expr {$y_rvdd - 0.4}] [expr {$axis + 6.6}] [expr {$y_rvdd + 0.4}]
rect nsd [expr {$axis - 6.4}] [expr {$y_rvdd - 0.15}] [expr {$axis + 6.4}] [expr {$y_rvdd + 0.15}]
rect nsc [expr {$axis - 6.3}] [expr {$y_rvdd - 0.08}] [expr {$axis + 6.3}] [expr {$y_rvdd + 0.08}]

# VDD up to the replica on metal2, one riser on each side
foreach side {-1 1} {
    set x [expr {$axis + $side * 6.3}]
    via $x 15.3 1 2
    wire metal2 0.3 $x 15.3 $x $y_rvdd
    via $x $y_rvdd 1 2
}

# RR across the top of the replica, XR on the left end and VM on the right
set y_rr 40.9
set y_xr 40.0
rppd XRR $axis $y_rr 10 90
rect metal2 [expr {$axis - 0.355}] [expr {$y_rp + 2.9}] [expr {$axis - 0.155}] $y_xr
wire metal2 0.3 [expr {$axis - 5.24}] $y_xr [expr {$axis - 0.255}] $y_xr
wire metal2 0.3 [expr {$axis - 5.24}] $y_xr [expr {$axis - 5.24}] $y_rr

# VM along metal3 under the capacitor, from the replica's gate and RR to
# the taps of the top plate at both sides
set y_vm 38.5
set x_vm 8.0
wire metal3 0.3 [expr {$axis - $x_vm}] $y_vm [expr {$axis + $x_vm}] $y_vm
via [expr {$axis - 1.1}] $y_rmid 1 3
wire metal3 0.3 [expr {$axis - 1.1}] $y_rmid [expr {$axis - 1.1}] $y_vm
via [expr {$axis + 5.24}] $y_rr 2 3
wire metal3 0.3 [expr {$axis + 5.24}] $y_rr [expr {$axis + 5.24}] $y_vm

# CM over the replica, top plate VM and bottom plate VSS. The bottom plate
# reaches down to the VSS rail of the gates with its via4 0.9 um below the
# MIM, clear of the 0.81 um that Magic's MIM.i asks.
cmim XCM $axis $y_vm 13
set y_cm_vss 30.95
foreach side {-1 1} {
    set x [expr {$axis + $side * 3.0}]
    via $x $y_cm_vss 1 5
    rect metal5 [expr {$x - 0.3}] [expr {$y_cm_vss - 0.19}] [expr {$x + 0.3}] 31.6
}

# LO pin bias: RPT and RPB on the left, RNT and RNB on the right, each pair
# in parallel from a tap of the top plate out to its LO join
foreach {side letter lo} {-1 P LOP 1 N LON} {
    set x_tap [expr {$axis + $side * $x_vm}]
    set x_inner [expr {$axis + $side * 9.1}]
    set x_outer [expr {$axis + $side * 10.3}]
    set x_join [expr {$axis + $side * $x_lo}]
    set y_res [expr {$y_vm - 2.365}]
    set y_low [expr {$y_vm - 4.73}]
    rppd XR${letter}T $x_inner $y_res 4.25
    rppd XR${letter}B $x_outer $y_res 4.25
    rect metal6 [expr {$axis + $side * 6.2}] [expr {$y_vm - 0.85}] [expr {$x_tap + $side * 0.85}] [expr {$y_vm + 0.85}]
    via $x_tap $y_vm 2 6
    wire metal2 0.3 $x_tap $y_vm $x_outer $y_vm
    wire metal2 0.3 $x_inner $y_low $x_join $y_low
    via $x_join $y_low 2 4
    via $x_join [dict get $p_bus $lo] 3 4
    via $x_join [dict get $n_bus $lo] 3 4
    wire metal4 0.3 $x_join [dict get $p_bus $lo] $x_join 45.45
}

# D in from the bottom edge
set x_d [dict get $input IA]
wire metal2 0.3 $x_d 0.15 $x_d $y_mid

# Ports in the order of the schematic: VDD VSS D LOP LON OUT1 OUT2
pin VDD metal1 0.9 14.9 [expr {$width - 0.9}] 15.7
pin VSS metal1 0 0 $width 0.8
pin D metal2 [expr {$x_d - 0.15}] 0 [expr {$x_d + 0.15}] 0.3
pin LOP metal4 [expr {$axis - $x_lo - 0.15}] 45.1 [expr {$axis - $x_lo + 0.15}] 45.6
pin LON metal4 [expr {$axis + $x_lo - 0.15}] 45.1 [expr {$axis + $x_lo + 0.15}] 45.6
pin OUT1 metal4 [expr {$axis - 5.45}] 16.75 [expr {$axis - 5.15}] 17.25
pin OUT2 metal4 [expr {$axis + 5.15}] 16.75 [expr {$axis + 5.45}] 17.25

# Net names for the extraction
foreach {net layer x y} [list DN metal3 $axis $y_dn DB metal2 [expr {$axis - 2.85}] $y_mid \
        DT metal2 [expr {$axis + 2.7}] $y_mid S metal3 $axis $y_s SB metal3 $axis $y_sb \
        VM metal3 $axis $y_vm XR metal2 [expr {$axis - 2.0}] $y_xr] {
    box values $x $y $x $y
    label $net c $layer
}
