# qp_lobuf: three tapered inverters in one row, DC-coupled input

load qp_lobuf -quiet
box values 0 0 0 0

# Inverter row, 15.4 high with VSS at the bottom and VDD at the top
set height 15.4
set width 7.2
set y_ndiff 1.3
set y_pdiff [expr {$height - 1.3}]
set y_mid 6.3

# Stage centres, finger widths of the pMOS and the nMOS
set stages {
    1.6 3.0 2.0 M1
    3.9 3.4 2.0 M2
    6.2 6.8 4.0 M3
}

# Rails and taps
rect metal1 0 0 $width 0.8
rect metal1 0 [expr {$height - 0.8}] $width $height
rect psd 0.3 0.25 [expr {$width - 0.1}] 0.55
rect psc 0.4 0.32 [expr {$width - 0.2}] 0.48
rect nwell 0 6.9 $width $height
rect nsd 0.3 [expr {$height - 0.65}] [expr {$width - 0.3}] [expr {$height - 0.35}]
rect nsc 0.4 [expr {$height - 0.58}] [expr {$width - 0.4}] [expr {$height - 0.42}]

# Both fingers of a device share the middle strip as drain, which halves the
# drain junction of the outer-drain layout that the generator makes by default.
set middle_drain {viasrc 100 viadrn 0}
foreach {x wp wn name} $stages {
    set y_n [expr {$y_ndiff + $wn / 2.0 + 0.095}]
    set y_p [expr {$y_pdiff - $wp / 2.0 - 0.095}]
    nmos X${name}N $x $y_n $wn 2 top {*}$middle_drain
    pmos X${name}P $x $y_p $wp 2 bottom {*}$middle_drain

    # sources to the rails
    foreach dx {-0.51 0.51} {
        rect metal1 [expr {$x + $dx - 0.15}] 0.7 [expr {$x + $dx + 0.15}] [expr {$y_ndiff + 0.1}]
        rect metal1 [expr {$x + $dx - 0.15}] [expr {$y_pdiff - 0.1}] [expr {$x + $dx + 0.15}] [expr {$height - 0.7}]
    }

    # gates joined down the middle, input from the left on via1
    rect metal1 [expr {$x - 0.15}] [expr {$y_ndiff + $wn + 0.14}] \
        [expr {$x + 0.15}] [expr {$y_pdiff - $wp - 0.14}]
    wire metal1 0.3 [expr {$x - 1.1}] $y_mid $x $y_mid
    via [expr {$x - 1.1}] $y_mid 1 2

    # drain on metal2 from one device to the other
    rect metal2 [expr {$x - 0.15}] [expr {$y_ndiff + 0.05}] [expr {$x + 0.15}] [expr {$y_pdiff - 0.05}]
}

# Each output runs right on metal2 to the next input, the last to OUT
foreach {x wp wn name} $stages {
    set end [expr {$x + 2.3 - 1.1}]
    wire metal2 0.3 $x $y_mid [expr {min($end, $width - 0.15)}] $y_mid
}

# IN on metal5 right over the first input, where qp_core brings the phase
# selector's output straight down; a pin at the edge would add a wire to it
set x_in [expr {[lindex $stages 0] - 1.1}]
via $x_in $y_mid 2 5

# Ports in the order of the schematic: VDD VSS IN OUT
pin VDD metal1 0 [expr {$height - 0.8}] $width $height
pin VSS metal1 0 0 $width 0.8
pin IN metal5 [expr {$x_in - 0.2}] [expr {$y_mid - 0.2}] [expr {$x_in + 0.2}] [expr {$y_mid + 0.2}]
pin OUT metal2 [expr {$width - 0.3}] [expr {$y_mid - 0.15}] $width [expr {$y_mid + 0.15}]
