# qp_da: tail along the bottom, pair and cascodes on the axis, capacitor columns beside them

load qp_da -quiet
box values 0 0 0 0

set width 460.0
set axis [expr {$width / 2.0}]

# x measured from the axis
proc ax {offset} {
    global axis
    return [expr {$axis + $offset}]
}

# Tail and its mirror
#
# The tail is turned so that its eight 450 um fingers run along the bottom of
# the cell. Strips lie at y_tail + (i - 4) * 0.88, VSS on the even strips and S
# on the odd ones. Metal3 bars cross the strips every 15 um, S and VSS in turn,
# so no point of a strip is more than 7.5 um from its bar. The strips carry
# metal1 only, because metal2 along them doubled the wiring from S to VSS.
set y_tail 8.1
set y_mnd 3.0
set y_tg 1.8
set y_sbus 12.6
set pitch_tail 0.88

rect metal1 2 0 [expr {$width - 2}] 1.2
rect psd 2.3 0.25 [expr {$width - 2.3}] 0.55
rect psc 2.4 0.32 [expr {$width - 2.4}] 0.48
rect metal3 2 0 [expr {$width - 2}] 1.2

set tail_cell [magic::gencell_makecell sg13g2::sg13_lv_nmos w 450 nf 8 l 0.5 \
    viasrc 0 viadrn 0 viagate 0 conn_gates 1 guard 0 topc 1 botc 1]
place $tail_cell XMTAIL $axis $y_tail 90
set mnd_cell [magic::gencell_makecell sg13g2::sg13_lv_nmos w 61 nf 1 l 0.5 \
    viasrc 100 viadrn 100 viagate 0 conn_gates 1 guard 0 topc 1 botc 1]
place $mnd_cell XMND $axis $y_mnd 90

proc tail_strip {i} {
    global y_tail pitch_tail
    return [expr {$y_tail + ($i - 4) * $pitch_tail}]
}

# TG along the bottom, to MND's lower strip and gate ends and to both tail ends
wire metal2 0.3 [ax -225.45] $y_tg [ax 225.45] $y_tg
set y_mnd_low [expr {$y_mnd - 0.44}]
set y_mnd_high [expr {$y_mnd + 0.44}]
foreach offset {-24 -12 0 12 24} {
    rect metal2 [ax [expr {$offset - 0.15}]] $y_tg [ax [expr {$offset + 0.15}]] $y_mnd_low
}
foreach side {-1 1} {
    set x [ax [expr {$side * 30.9}]]
    via $x $y_mnd 1 2
    wire metal2 0.3 $x $y_tg $x $y_mnd
    set x [ax [expr {$side * 225.45}]]
    via $x $y_tail 1 2
    wire metal2 0.3 $x $y_tg $x $y_tail
}

# Bars: S on even k up to the S bus, VSS on odd k down to the rail
for {set k -14} {$k <= 14} {incr k} {
    set x [ax [expr {15.0 * $k}]]
    if {$k % 2 == 0} {
        wire metal3 0.3 $x [tail_strip 1] $x $y_sbus
        foreach i {1 3 5 7} {
            via $x [tail_strip $i] 1 3
        }
        via $x $y_sbus 3 4
    } else {
        wire metal3 0.3 $x 0.6 $x [tail_strip 8]
        via $x 0.6 1 3
        foreach i {0 2 4 6 8} {
            via $x [tail_strip $i] 1 3
        }
        if {abs($k) == 1} {
            via $x $y_mnd_high 2 3
        }
    }
}
wire metal4 0.5 [ax -210] $y_sbus [ax 210] $y_sbus

# Differential pair
#
# Ten fingers of 28.75 um with their gates below: a dummy, MINP twice, MINN
# four times, MINP twice and a dummy, so both devices share one centroid on
# the axis. Strips from the left: S S YP S YN S YN S YP S S. The dummies' gates
# and outer strips are tied to S.
set pitch_pair 0.53
set y_pair 15.7
set w_pair 28.75
nmos XPAIR $axis [expr {$y_pair + $w_pair / 2.0 - 0.095}] $w_pair 10 bottom \
    l 0.15 conn_gates 0 viasrc 100 viadrn 100
set y_pair_top [expr {$y_pair + $w_pair}]
proc pair_strip {i} {
    global pitch_pair
    return [ax [expr {($i - 5) * $pitch_pair}]]
}
proc pair_gate {k} {
    global pitch_pair
    return [ax [expr {($k - 4.5) * $pitch_pair}]]
}
set y_pad [expr {$y_pair - 0.22}]
set y_gp [expr {$y_pair - 0.9}]
set y_gn [expr {$y_pair - 1.7}]
set y_scol [expr {$y_pair - 2.5}]

# S strips down on metal2 to the collector, which the axis bar takes to the tail
foreach i {0 1 3 5 7 9 10} {
    set x [pair_strip $i]
    rect metal2 [expr {$x - 0.1}] [expr {$y_scol - 0.2}] [expr {$x + 0.1}] [expr {$y_pair + 0.1}]
}
wire metal2 0.4 [pair_strip 0] $y_scol [pair_strip 10] $y_scol
via $axis $y_scol 2 3
wire metal3 0.3 $axis $y_scol $axis $y_sbus

# dummy gates to their outer strips
foreach i {0 10} {
    set x [pair_strip $i]
    rect metal1 [expr {$x - 0.15}] [expr {$y_pair - 0.3}] [expr {$x + 0.15}] [expr {$y_pair + 0.1}]
}

# MINN: fingers 3 to 6 joined, out to the left on metal3
rect metal1 [expr {[pair_gate 3] - 0.13}] [expr {$y_pair - 0.3}] [expr {[pair_gate 6] + 0.13}] [expr {$y_pair - 0.14}]
set x_gn [pair_strip 4]
rect metal1 [expr {$x_gn - 0.15}] $y_gn [expr {$x_gn + 0.15}] [expr {$y_pair - 0.14}]
via $x_gn $y_gn 1 3

# MINP: fingers 1, 2 and 7, 8, joined on metal3 and out to the right
foreach pair {{1 2} {7 8}} {
    set left [pair_gate [lindex $pair 0]]
    set right [pair_gate [lindex $pair 1]]
    set x [expr {($left + $right) / 2.0}]
    rect metal1 [expr {$left - 0.13}] [expr {$y_pair - 0.3}] [expr {$right + 0.13}] [expr {$y_pair - 0.14}]
    rect metal1 [expr {$x - 0.15}] $y_gp [expr {$x + 0.15}] [expr {$y_pair - 0.14}]
    via $x $y_gp 1 3
}

# Cascodes
#
# Three islands of 45 um fingers with their gates on top: MCP four fingers
# each side and MCN eight in the middle, each island with a dummy at both ends
# whose gate and outer strip are tied to the island's source.
set pitch_cas 0.51
set y_join [expr {$y_pair_top + 0.7}]
set y_cas [expr {$y_join + 1.45}]
set w_cas 45.0
set y_cas_top [expr {$y_cas + $w_cas}]
set y_collect [expr {$y_cas - 0.5}]
set x_outer 5.28
set islands [list 0 10 XMCN -$x_outer 6 XMCPL $x_outer 6 XMCPR]
foreach {offset fingers name} $islands {
    set xc [ax $offset]
    nmos $name $xc [expr {$y_cas + $w_cas / 2.0 + 0.095}] $w_cas $fingers top \
        conn_gates 0 viasrc 0 viadrn 100
    set half [expr {$fingers / 2.0}]

    # sources to the collector below, the outer ones and the dummy gates too
    for {set j 0} {$j <= $fingers} {incr j} {
        set x [expr {$xc + ($j - $half) * $pitch_cas}]
        if {$j % 2 == 1 || $j == 0 || $j == $fingers} {
            rect metal1 [expr {$x - 0.15}] [expr {$y_collect - 0.15}] [expr {$x + 0.15}] [expr {$y_cas + 0.1}]
        }
        if {$j == 0 || $j == $fingers} {
            rect metal1 [expr {$x - 0.15}] [expr {$y_cas_top - 0.1}] [expr {$x + 0.15}] [expr {$y_cas_top + 0.3}]
        }
    }
    rect metal1 [expr {$xc - $half * $pitch_cas - 0.15}] [expr {$y_collect - 0.2}] \
        [expr {$xc + $half * $pitch_cas + 0.15}] [expr {$y_collect + 0.2}]

    # active gates joined, CG up through a via between two drains
    set first [expr {$xc + (1 - $half + 0.5) * $pitch_cas}]
    set last [expr {$xc + ($fingers - 2 - $half + 0.5) * $pitch_cas}]
    rect metal1 [expr {$first - 0.13}] [expr {$y_cas_top + 0.14}] [expr {$last + 0.13}] [expr {$y_cas_top + 0.3}]
}
set y_cg [expr {$y_cas_top + 0.7}]
set y_outn [expr {$y_cg + 0.8}]
set y_outp [expr {$y_outn + 0.8}]
foreach offset [list 0 -$x_outer $x_outer] {
    set x [ax $offset]
    rect metal1 [expr {$x - 0.15}] [expr {$y_cas_top + 0.14}] [expr {$x + 0.15}] $y_cg
    via $x $y_cg 1 [expr {$offset == 0 ? 3 : 4}]
}
wire metal3 0.3 [ax -$x_outer] $y_cg [ax $x_outer] $y_cg

# YN straight up from the pair to the middle island
foreach i {4 6} {
    set x [pair_strip $i]
    wire metal2 0.2 $x $y_pair_top $x $y_collect
    via $x $y_collect 1 2
}

# YP out to both outer islands, joined across on metal3
foreach side {-1 1} {
    set x_pair [pair_strip [expr {$side < 0 ? 2 : 8}]]
    set x_island [ax [expr {$side * $x_outer}]]
    wire metal2 0.2 $x_pair $y_pair_top $x_pair $y_join
    wire metal2 0.3 $x_pair $y_join $x_island $y_join
    wire metal2 0.3 $x_island $y_join $x_island $y_collect
    via $x_island $y_collect 1 2
    via $x_pair $y_join 2 3
}
wire metal3 0.3 [pair_strip 2] $y_join [pair_strip 8] $y_join

# Drains up to the output buses: OUTN from the outer islands, OUTP from the middle
foreach {offset fingers net} [list 0 10 OUTP -$x_outer 6 OUTN $x_outer 6 OUTN] {
    set xc [ax $offset]
    set half [expr {$fingers / 2.0}]
    set y [expr {$net eq "OUTP" ? $y_outp : $y_outn}]
    for {set j 2} {$j < $fingers} {incr j 2} {
        set x [expr {$xc + ($j - $half) * $pitch_cas}]
        rect metal2 [expr {$x - 0.1}] [expr {$y_cas_top - 0.1}] [expr {$x + 0.1}] $y
        via $x $y 2 3
    }
}

# Substrate ties beside the pair and cascodes, tied down to the tail's top VSS strip
foreach side {-1 1} {
    set x [ax [expr {$side * 7.6}]]
    rect psd [expr {$x - 0.15}] 14.5 [expr {$x + 0.15}] 90.5
    rect psc [expr {$x - 0.08}] 14.6 [expr {$x + 0.08}] 90.4
    rect metal1 [expr {$x - 0.15}] [expr {[tail_strip 8] - 0.15}] [expr {$x + 0.15}] 90.5
}

# Output network
#
# R1 lies across the axis between the output buses, and each side has one
# column of capacitors: CBOOT at the bottom on the S bus, the input coupling
# capacitor in the middle and the tank capacitor at the top. INN and CCN are on
# the left with CTP, INP and CCP on the right with CTN.
set y_r1 97.8
rppd XR1 $axis $y_r1 4.2 90 10
set x_r1 2.34
via [ax -$x_r1] $y_outp 2 3
via [ax $x_r1] $y_outn 2 3

set x_col 25.0
set y_boot 26.7
set y_cc 51.6
set y_ct 93.5
set y_boot_join 16.5
set x_rf 37.2
set y_top 110.5
foreach side {-1 1} {
    set xc [ax [expr {$side * $x_col}]]
    set inner [expr {-$side}]

    # CBOOT: S below from the bus, BOOT on TopMetal1 to the inner side
    cmim XCBOOT[expr {$side < 0 ? 1 : 2}] $xc $y_boot 25.4
    rect metal5 [expr {$xc - 0.5}] 12.2 [expr {$xc + 0.5}] 13.6
    via $xc $y_sbus 4 5
    set x [expr {$xc + $inner * (13.3 + 0.95)}]
    via $x $y_boot_join 5 6
    rect metal6 [expr {min($x, $xc + $inner * 12.2) - 0.85}] [expr {$y_boot_join - 0.85}] \
        [expr {max($x, $xc + $inner * 12.2) + 0.85}] [expr {$y_boot_join + 0.85}]

    # input coupling: RF on the outer tab, the gate side on the inner one
    cmim XCC[expr {$side < 0 ? "N" : "P"}] $xc $y_cc 18
    set x_tab [ax [expr {$side * $x_rf}]]
    rect metal5 [expr {min($xc + $side * 9.0, $x_tab) - 0.2}] [expr {$y_cc - 0.4}] \
        [expr {max($xc + $side * 9.0, $x_tab) + 0.2}] [expr {$y_cc + 0.4}]
    via $x_tab $y_cc 4 5
    wire metal4 0.4 $x_tab $y_cc $x_tab $y_top
    set x_gate [expr {$xc + $inner * (9.6 + 0.95)}]
    via $x_gate $y_cc 3 6
    rect metal6 [expr {min($x_gate, $xc + $inner * 8.0) - 0.85}] [expr {$y_cc - 0.85}] \
        [expr {max($x_gate, $xc + $inner * 8.0) + 0.85}] [expr {$y_cc + 0.85}]
    set x_riser [ax [expr {$side * 10.5}]]
    wire metal3 0.3 $x_gate $y_cc $x_riser $y_cc

    # tank capacitor: output on the inner tab, VSS up to the top rail
    cmim XCT[expr {$side < 0 ? "P" : "N"}] $xc $y_ct 21.8
    set x_out [expr {$xc + $inner * (11.5 + 0.95)}]
    set y_out [expr {$side < 0 ? $y_outp : $y_outn}]
    via $x_out $y_out 3 6
    rect metal6 [expr {min($x_out, $xc + $inner * 10.0) - 0.85}] [expr {$y_out - 0.85}] \
        [expr {max($x_out, $xc + $inner * 10.0) + 0.85}] [expr {$y_out + 0.85}]
    rect metal5 [expr {$xc - 0.5}] [expr {$y_ct + 11.0}] [expr {$xc + 0.5}] 107.4
    via $xc 107.0 3 5
}
wire metal5 0.5 [ax -10.75] $y_boot_join [ax 10.75] $y_boot_join
via $axis $y_boot_join 4 5

# output buses to the tank capacitors
wire metal3 0.3 [ax -12.55] $y_outp [ax 1.53] $y_outp
wire metal3 0.3 [ax -5.79] $y_outn [ax 12.55] $y_outn

# gate risers: MINP from the right, MINN from the left
wire metal3 0.3 [ax 10.5] $y_cc [ax 10.5] $y_gp
wire metal3 0.3 [pair_gate 1.5] $y_gp [ax 10.5] $y_gp
wire metal3 0.3 [ax -10.5] $y_cc [ax -10.5] $y_gn
wire metal3 0.3 [ax -10.5] $y_gn $x_gn $y_gn

# Gate bias resistors RBN (left) and RBP (right), VG at the top
set y_rb 30.0
foreach side {-1 1} {
    set x [ax [expr {$side * 8.6}]]
    rppd XRB[expr {$side < 0 ? "N" : "P"}] $x $y_rb 9.5
    set y_low [expr {$y_rb - 4.99}]
    via $x $y_low 2 3
    wire metal3 0.3 $x $y_low [ax [expr {$side * 10.5}]] $y_low
    wire metal2 0.3 $x [expr {$y_rb + 4.99}] $x 105.6
}

# Cascode gate: RSB from BOOT on the left, RCG from VDD on the right
rppd XRSB [ax -$x_outer] 97.5 2.2 {} 2
rppd XRCG [ax $x_outer] 98.5 5.5
foreach {offset y} [list -$x_outer 96.16 $x_outer 95.51] {
    wire metal4 0.3 [ax $offset] $y_cg [ax $offset] $y
    via [ax $offset] $y 2 4
}
wire metal4 0.3 $axis $y_boot_join $axis 98.84
wire metal4 0.3 [ax -$x_outer] 98.84 $axis 98.84
via [ax -$x_outer] 98.84 2 4
via [ax $x_outer] 101.49 2 4
wire metal4 0.3 [ax $x_outer] 101.49 [ax $x_outer] 109.0
via [ax $x_outer] 109.0 1 4

# Top rails: VG on metal2, VSS on metal3, VDD on metal1
wire metal2 0.3 [ax -55.5] 105.6 [ax 47.45] 105.6
rect metal3 [ax -51.0] 106.5 [ax 46.0] 107.5
rect metal1 [ax -80.0] 108.5 [ax 10.0] 109.5

# VSS straps on the bars at +-45 um: the right one up to the top rail, the
# left one only to the reference row, so that the bank's TG bus can cross it
wire metal3 0.3 [ax -45.0] 0.6 [ax -45.0] 64.4
wire metal3 0.3 [ax 45.0] 0.6 [ax 45.0] 107.0

# Bias reference, left of the output network
#
# The pMOS mirror is one row of 24 fingers of 12 um with a dummy at each end,
# sources on the odd strips and drains on the even ones in the order below, so
# that every mirror output keeps its centroid near the middle of the row.
set x_bank [ax -66.0]
set y_bank_bottom 87.6
set pitch_bank 0.68
pmos XBANK $x_bank [expr {$y_bank_bottom + 6.0 - 0.095}] 12 26 bottom l 0.3 conn_gates 0 viasrc 0 viadrn 100
set y_bank_top [expr {$y_bank_bottom + 12.0}]
proc bank_strip {i} {
    global x_bank pitch_bank
    return [expr {$x_bank + ($i - 13) * $pitch_bank}]
}
set bank_bus {E 101.2 A 102.0 B 102.8 TG 103.6 VG 104.4}
set drains {VG TG E A B VG TG B A E TG VG}

# well tap across the top, sources and end strips up to the VDD rail
rect nwell [ax -75.6] 87.0 [ax -56.4] 101.0
rect nsd [ax -74.9] 100.25 [ax -57.1] 100.55
rect nsc [ax -74.8] 100.32 [ax -57.2] 100.48
rect metal1 [ax -74.9] 100.25 [ax -57.1] 100.55
for {set i 0} {$i <= 26} {incr i} {
    set x [bank_strip $i]
    if {$i % 2 == 1 || $i == 0 || $i == 26} {
        rect metal1 [expr {$x - 0.15}] [expr {$y_bank_top - 0.1}] [expr {$x + 0.15}] 108.6
    } else {
        set y [dict get $bank_bus [lindex $drains [expr {$i / 2 - 1}]]]
        rect metal2 [expr {$x - 0.1}] [expr {$y_bank_top - 0.1}] [expr {$x + 0.1}] $y
        via $x $y 2 3
    }
}

# Gates: the 24 active ones on one bar to E, the dummies' to their end strips
set pad_low [expr {$y_bank_bottom - 0.3}]
set pad_high [expr {$y_bank_bottom - 0.14}]
rect metal1 [expr {[bank_strip 1.5] - 0.13}] $pad_low [expr {[bank_strip 24.5] + 0.13}] $pad_high
foreach {i k} {0 0.5 26 25.5} {
    set x [bank_strip $i]
    rect metal1 [expr {$x - 0.15}] $pad_low [expr {$x + 0.15}] [expr {$y_bank_bottom + 0.1}]
    rect metal1 [expr {min($x, [bank_strip $k]) - 0.15}] $pad_low [expr {max($x, [bank_strip $k]) + 0.13}] $pad_high
}
set x_e [bank_strip 6.5]
rect metal1 [expr {$x_e - 0.15}] 86.5 [expr {$x_e + 0.15}] $pad_high
via $x_e 86.5 1 4
wire metal4 0.3 [ax -76.1] 86.5 $x_e 86.5

# E, A and B go down to the reference row on metal4
set risers {E -76.1 A -77.0 B -77.9}
foreach {net left right} [list E -76.1 -57.0 A -77.0 -48.5 B -77.9 -57.0 TG -75.0 -41.0 VG -75.0 -55.5] {
    wire metal3 0.3 [ax $left] [dict get $bank_bus $net] [ax $right] [dict get $bank_bus $net]
}
foreach {net x} $risers {
    via [ax $x] [dict get $bank_bus $net] 3 4
}

# TG down to the bus under the tail, VG across the top
via [ax -41.0] 103.6 3 5
wire metal5 0.5 [ax -41.0] $y_tg [ax -41.0] 103.6
via [ax -41.0] $y_tg 2 5
via [ax -55.5] 104.4 2 3
wire metal2 0.3 [ax -55.5] 104.4 [ax -55.5] 105.6

# Reference row: MNG, MNS, MNDET and MNKICK with their gates on top, each
# draining on its left strip and sourcing on its right strip into the VSS rail
set y_row 65.6
rect metal1 [ax -79.0] 64.0 [ax -44.6] 64.8
rect psd [ax -78.7] 64.25 [ax -46.0] 64.55
rect psc [ax -78.6] 64.32 [ax -46.1] 64.48
via [ax -45.0] 64.4 1 3
set row_bus {E 73.0 A 73.8 B 74.6 SU 75.4}
foreach {name offset w l drain gate} {
    XMNG -72.0 6.0 1.0 E B
    XMNS -67.0 3.125 0.5 B A
    XMNDET -62.0 0.3 2.0 SU A
    XMNKICK -57.0 1.0 0.5 E SU
} {
    set x [ax $offset]
    nmos $name $x [expr {$y_row + $w / 2.0 + 0.095}] $w 1 top l $l
    set half [expr {($l + 0.38) / 2.0}]
    set top [expr {$y_row + $w}]

    rect metal1 [expr {$x + $half - 0.15}] 64.4 [expr {$x + $half + 0.15}] [expr {$y_row + 0.1}]
    set y [dict get $row_bus $drain]
    rect metal2 [expr {$x - $half - 0.1}] [expr {$top - 0.1}] [expr {$x - $half + 0.1}] $y
    via [expr {$x - $half}] $y 2 3
    if {$w < 0.5} {
        # the strip of a narrow device alone is under the metal1 area rule
        rect metal1 [expr {$x - $half - 0.15}] [expr {$y_row - 0.35}] [expr {$x - $half + 0.15}] [expr {$top - 0.07}]
    }

    # gate via clear of the drain's metal2
    set x_gate [expr {$half < 0.6 ? $x + 0.3 : $x}]
    set y [dict get $row_bus $gate]
    rect metal1 [expr {$x - 0.13}] [expr {$top + 0.14}] [expr {$x + 0.13}] $y
    via $x_gate $y 1 3
}
foreach {net left right} {E -76.1 -57.44 A -77.0 -62.0 B -77.9 -67.44 SU -63.19 -55.19} {
    wire metal3 0.3 [ax $left] [dict get $row_bus $net] [ax $right] [dict get $row_bus $net]
}
foreach {net x} $risers {
    via [ax $x] [dict get $row_bus $net] 3 4
    wire metal4 0.3 [ax $x] [dict get $row_bus $net] [ax $x] [dict get $bank_bus $net]
}

# RREF from A down to the row's VSS rail
rppd XRREF [ax -48.5] 81.0 30.5 {} 1
rect metal1 [ax -48.65] 64.4 [ax -48.35] 65.6
wire metal2 0.3 [ax -48.5] 96.49 [ax -48.5] 102.0
via [ax -48.5] 102.0 2 3

# MPU above the VDD rail in its own well, gate to the VSS rail, drain SU down to the row
set x_mpu [ax -50.0]
rect nwell [ax -56.0] 109.75 [ax -44.0] 112.3
rect nsd [ax -55.0] 110.1 [ax -45.0] 110.4
rect nsc [ax -54.9] 110.17 [ax -45.1] 110.33
rect metal1 [ax -55.0] 110.1 [ax -44.66] 110.4
rect metal1 [ax -53.0] 109.4 [ax -47.0] 110.4
rect metal1 [ax -55.34] 110.9 [ax -55.04] 111.33
pmos XMPU $x_mpu 111.345 0.3 1 top l 10
rect metal1 [ax -44.96] 110.25 [ax -44.66] 111.25
rect metal1 [expr {$x_mpu - 0.15}] 111.6 [expr {$x_mpu + 0.15}] 112.3
via $x_mpu 112.3 1 4
wire metal4 0.3 $x_mpu 107.0 $x_mpu 112.3
via $x_mpu 107.0 3 4
via [ax -55.19] 111.25 2 4
wire metal4 0.3 [ax -55.19] 75.4 [ax -55.19] 111.25
via [ax -55.19] 75.4 3 4

# CCOMP in two units, B on the joined top plates, BCOMP through RZ to VSS
cmim XCCOMP1 [ax -60.0] 38.0 28.2
cmim XCCOMP2 [ax -93.5] 38.0 28.2
wire metal4 0.3 [ax -77.9] 38.0 [ax -77.9] 74.6
wire metal4 0.3 [ax -77.9] 38.0 [ax -76.75] 38.0
via [ax -76.75] 38.0 4 6
rect metal6 [ax -80.0] 37.15 [ax -73.5] 38.85
rect metal5 [ax -79.0] 26.0 [ax -74.5] 27.0
rppd XRZ [ax -76.75] 19.5 2.0 {} 1
via [ax -76.75] 20.74 2 5
rect metal5 [ax -77.0] 20.55 [ax -76.5] 27.0
rect metal1 [ax -76.9] [expr {[tail_strip 8] - 0.15}] [ax -76.6] 18.26

# VG side: CVG, and MNR as a diode into RX
cmim XCVG [ax 64.0] 38.0 30
wire metal2 0.3 [ax 47.45] 38.0 [ax 47.45] 105.6
via [ax 47.45] 38.0 2 6
rect metal6 [ax 46.6] 37.15 [ax 49.6] 38.85
rect metal5 [ax 44.6] 25.6 [ax 48.8] 26.4
via [ax 45.0] 26.0 3 5

set x_mnr [ax 55.0]
nmos XMNR $x_mnr 61.445 2.7 1 top l 0.15
rect metal1 [expr {$x_mnr - 0.13}] 62.84 [expr {$x_mnr + 0.13}] 63.8
via [expr {$x_mnr + 0.1}] 63.8 1 2
rect metal2 [expr {$x_mnr - 0.365}] 62.6 [expr {$x_mnr - 0.165}] 63.5
rect metal2 [expr {$x_mnr - 0.365}] 63.4 [expr {$x_mnr + 0.29}] 64.0
wire metal2 0.3 [ax 47.45] 63.7 [expr {$x_mnr + 0.1}] 63.7
rect metal1 [expr {$x_mnr + 0.115}] 59.15 [expr {$x_mnr + 0.415}] 60.1
wire metal1 0.3 [expr {$x_mnr + 0.265}] 59.3 [ax 58.5] 59.3
rppd XRX [ax 58.5] 62.5 6.2 {} 1
rect psd [ax 50.0] 66.85 [ax 60.0] 67.15
rect psc [ax 50.1] 66.92 [ax 59.9] 67.08
rect metal1 [ax 44.6] 66.85 [ax 60.0] 67.15
rect metal1 [ax 58.35] 65.84 [ax 58.65] 67.0
via [ax 45.0] 67.0 1 3

# Ports in the order of the schematic: VDD VSS INP INN OUTP OUTN
pin VDD metal1 [ax -80.0] 108.5 [ax 10.0] 109.5
pin VSS metal1 2 0 [expr {$width - 2}] 1.2
pin INP metal4 [ax 37.0] [expr {$y_top - 0.4}] [ax 37.4] $y_top
pin INN metal4 [ax -37.4] [expr {$y_top - 0.4}] [ax -37.0] $y_top
pin OUTP metal6 [ax -26.0] [expr {$y_ct - 1.0}] [ax -24.0] [expr {$y_ct + 1.0}]
pin OUTN metal6 [ax 24.0] [expr {$y_ct - 1.0}] [ax 26.0] [expr {$y_ct + 1.0}]

# Net names for the extraction
foreach {net layer x y} [list GP metal3 [ax 10.5] 30.0 GN metal3 [ax -10.5] 30.0 \
        S metal3 $axis 12.0 TG metal2 $axis $y_tg CG metal3 [ax 2.6] $y_cg \
        VG metal2 $axis 105.6 E metal3 [ax -60.0] 101.2 A metal3 [ax -60.0] 102.0 \
        B metal3 [ax -60.0] 102.8 BOOT metal5 [ax 5.0] $y_boot_join] {
    box values $x $y $x $y
    label $net c $layer
}
