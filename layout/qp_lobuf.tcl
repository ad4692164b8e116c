# qp_lobuf: input capacitor on top, self-biased inverter and two tapered stages below

load qp_lobuf -quiet
box values 0 0 0 0

# Inverter row, 15.4 high with VSS at the bottom and VDD at the top
set height 15.4
set width 14.2
set y_ndiff 1.3
set y_pdiff [expr {$height - 1.3}]
set y_mid 6.3

# Stage centres, finger widths of the pMOS and the nMOS
set stages {
    8.6  3.0 2.0 M1
    10.9 3.4 2.0 M2
    13.2 6.8 4.0 M3
}
set x_res 6.6

# Rails and taps
rect metal1 0 0 $width 0.8
rect metal1 0 [expr {$height - 0.8}] $width $height
rect psd 7.3 0.25 14.1 0.55
rect psc 7.4 0.32 14.0 0.48
rect nwell 7.0 6.9 14.2 $height
rect nsd 7.3 [expr {$height - 0.65}] 13.9 [expr {$height - 0.35}]
rect nsc 7.4 [expr {$height - 0.58}] 13.8 [expr {$height - 0.42}]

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

# Feedback resistor from X1 (bottom end) to G (top end)
rppd XRF $x_res [expr {$height / 2.0}] 10
set res_top [expr {$height / 2.0 + 5.24}]
set res_bottom [expr {$height / 2.0 - 5.24}]
wire metal2 0.3 $x_res $res_bottom 8.6 $res_bottom

# Input capacitor above the row, bottom plate G, top plate IN
set cap_y [expr {$height + 0.6 + 7.1}]
cmim XCIN 7.1 $cap_y 13
rect metal5 7.2 [expr {$height - 0.15}] 7.8 [expr {$height + 0.7}]
via 7.5 [expr {$height + 0.1}] 2 5
wire metal2 0.3 7.5 $y_mid 7.5 [expr {$height + 0.1}]
wire metal2 0.3 $x_res $res_top 7.5 $res_top

set in_y [expr {$cap_y + 7.1 + 0.75}]
rect metal6 6.25 $cap_y 7.95 [expr {$in_y + 0.85}]
via 7.1 $in_y 4 6

# Ports in the order of the schematic: VDD VSS IN OUT
pin VDD metal1 0 [expr {$height - 0.8}] $width $height
pin VSS metal1 0 0 $width 0.8
pin IN metal4 6.9 [expr {$in_y - 0.2}] 7.3 [expr {$in_y + 0.2}]
pin OUT metal2 13.9 [expr {$y_mid - 0.15}] $width [expr {$y_mid + 0.15}]
