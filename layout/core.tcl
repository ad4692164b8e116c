# Drawn core of quoin-pulse, for Magic with the IHP SG13G2 tech file

set layout_dir [file dirname [file normalize [info script]]]
units microns
snap internal
drc off

# Drawing helpers

proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

# A straight wire along its centre line, squared off half a width past each end
proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {$y1 == $y2} {
        rect $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    } elseif {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {$x1 + $half}] [expr {max($y1, $y2) + $half}]
    } else {
        error "wire $layer from ($x1, $y1) to ($x2, $y2) is not straight"
    }
}

# Via stack centred on (x, y) from metal $bottom up to metal $top. Pads of
# 0.38 um keep the 0.144 um2 minimum area on the metals between two vias.
proc via {x y bottom top} {
    for {set level $bottom} {$level < $top} {incr level} {
        if {$level < 5} {
            set sizes {0.26 0.38 0.38}
        } else {
            # TopVia1 needs 0.62 of metal5 and a TopMetal1 pad of 1.64 at least
            set sizes {0.7 0.9 1.7}
        }
        dict set cuts $level [lindex $sizes 0]
        foreach metal [list $level [expr {$level + 1}]] pad [lrange $sizes 1 2] {
            set half [expr {$pad / 2.0}]
            rect metal$metal [expr {$x - $half}] [expr {$y - $half}] \
                [expr {$x + $half}] [expr {$y + $half}]
        }
    }

    # cuts after the pads, which would otherwise paint over them
    dict for {level cut} $cuts {
        set half [expr {$cut / 2.0}]
        rect via$level [expr {$x - $half}] [expr {$y - $half}] \
            [expr {$x + $half}] [expr {$y + $half}]
    }
}

# A port: metal with a label on it, numbered in the order of the schematic
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
    port $name class inout
}

# Place a cell with its origin on (x, y), turned as getcell takes it (h, v, 90, ...)
# The device generators leave the box rooted in the device, so set it afresh.
proc place {cell instance x y {orient {}}} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    select cell [getcell $cell {*}$orient child 0 0]
    identify $instance
    select clear
}

# Kit device generators
#
# A MOS device is drawn with its gate contacts on one side only. With gates
# on top its diffusion spans y - w/2 - 0.095 to y + w/2 - 0.095, and with
# gates below it is 0.19 higher. The source and drain strips sit 0.51 apart at
# x + (i - nf/2) * 0.51, the generator's drains on the even strips, and by
# default only those carry via1 and metal2.

set mos_common {l 0.13 viasrc 0 viadrn 100 viagate 0 conn_gates 1 guard 0}

proc nmos {instance x y width fingers {gate top} args} {
    global mos_common
    set sides [expr {$gate eq "top" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    set cell [magic::gencell_makecell sg13g2::sg13_lv_nmos w $width nf $fingers {*}$mos_common {*}$sides {*}$args]
    place $cell $instance $x $y
}

proc pmos {instance x y width fingers {gate bottom} args} {
    global mos_common
    set sides [expr {$gate eq "top" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    set cell [magic::gencell_makecell sg13g2::sg13_lv_pmos w $width nf $fingers {*}$mos_common {*}$sides {*}$args]
    place $cell $instance $x $y
}

# rppd bodies are vertical with their terminals at y +- (l/2 + 0.24) on via1
# and metal2. The contact bar is off, since the kit's bar fails CntB.h1.
proc rppd {instance x y length {orient {}} {width 0.5}} {
    set cell [magic::gencell_makecell sg13g2::rppd w $width l $length bar 0 guard 0]
    place $cell $instance $x $y $orient
}

# cap_cmim is square and centred, its bottom plate on metal5 0.6 beyond the MIM
# and its top plate on TopMetal1 0.2 inside the MIM on each side.
proc cmim {instance x y side} {
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $side l $side]
    place $cell $instance $x $y
}

# Leaves
foreach leaf {qp_ps qp_lobuf qp_mixer qp_da qp_core} {
    source [file join $layout_dir $leaf.tcl]
}

# One cell a run: a cell written a second time in one session loses the pSD
# that Magic generates around rppd, so make calls this once for each GDS.
if {![info exists env(LAYOUT_CELL)]} {
    error "set LAYOUT_CELL to the cell to write"
}
load $env(LAYOUT_CELL)
select top cell
gds write $env(LAYOUT_CELL).gds

quit -noprompt
