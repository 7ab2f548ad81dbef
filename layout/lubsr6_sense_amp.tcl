# lubsr6 sense amplifier

source [file join [file dirname [info script]] lubsr6_tracks.tcl]
source [file join [file dirname [info script]] lubsr6_paint.tcl]

puts "lubsr6_sense_amp: drawing"
load lubsr6_sense_amp -silent

# input pair: fingers of 1.5 x 0.5 um across the slice, stacked up the cell
set pair_left 1.75
set pair_right 3.25
set pair_bottom 1.60
set terminal 0.34
set gate_length 0.50

# Order the fingers A B B A from the bottom, so that both devices share one
# centroid; X_L, TAIL, X_R, TAIL and X_L lie between them.
set order {A B B A}
set terminal_nets {X_L TAIL X_R TAIL X_L}
set net_x [dict create X_L 2.00 TAIL 2.50 X_R 3.00]
set finger_pitch [expr {$terminal + $gate_length}]
set pair_top [expr {$pair_bottom + 5 * $terminal + 4 * $gate_length}]

# substrate tap and VSS rail below the pair
rect psd 0.30 0.35 4.70 0.72
rect li 0.30 0.45 4.70 0.62
rect metal1 0 0.295 $slice_width 0.775
foreach x {0.60 1.50 2.50 3.50 4.40} {
    cut psc $x 0.535
    cut mcon $x 0.535
}
cut via1 $vss_strap_x 0.535 0.26

# pair diffusion and its terminals
rect ndiff $pair_left $pair_bottom $pair_right $pair_top
for {set index 0} {$index < 5} {incr index} {
    set y [expr {$pair_bottom + $index * $finger_pitch + $terminal / 2.0}]
    foreach x {2.00 2.50 3.00} { cut ndc $x $y }
    rect li 1.835 [expr {$y - 0.085}] 3.165 [expr {$y + 0.085}]
    set x [dict get $net_x [lindex $terminal_nets $index]]
    cut mcon $x $y
}

# pair gates, SBL contacted on the left and SBLB on the right
set index 0
foreach device $order {
    set y1 [expr {$pair_bottom + $terminal + $index * $finger_pitch}]
    set y2 [expr {$y1 + $gate_length}]
    set y [expr {($y1 + $y2) / 2.0}]
    if {$device eq "A"} {
        rect poly 1.05 $y1 [expr {$pair_right + 0.13}] $y2
        cut pc 1.25 $y
        rect li 1.165 [expr {$y - 0.165}] 1.335 [expr {$y + 0.165}]
        cut mcon 1.25 $y
    } else {
        rect poly [expr {$pair_left - 0.13}] $y1 3.95 $y2
        cut pc 3.75 $y
        rect li 3.665 [expr {$y - 0.165}] 3.835 [expr {$y + 0.165}]
        cut mcon 3.75 $y
    }
    incr index
}

# Put field-poly dummies at both ends of the stack, so that every finger sees
# the same poly neighbours; they cross no diffusion and add no device.
foreach y1 [list [expr {$pair_bottom - 0.075 - $gate_length}] [expr {$pair_top + 0.075}]] {
    rect poly $pair_left $y1 $pair_right [expr {$y1 + $gate_length}]
}

# X_L, TAIL and X_R up the stack on met1
foreach net {X_L TAIL X_R} {
    set x [dict get $net_x $net]
    set first [lsearch $terminal_nets $net]
    set last [lsearch -all $terminal_nets $net]
    set last [lindex $last end]
    set y1 [expr {$pair_bottom + $first * $finger_pitch + $terminal / 2.0 - 0.20}]
    set y2 [expr {$pair_bottom + $last * $finger_pitch + $terminal / 2.0 + 0.20}]
    rect metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# SBL and SBLB gate straps on met1
foreach x {1.25 3.75} {
    set ys {}
    set index 0
    foreach device $order {
        set y [expr {$pair_bottom + $terminal + $index * $finger_pitch + $gate_length / 2.0}]
        if {($device eq "A") == ($x < 2.5)} { lappend ys $y }
        incr index
    }
    rect metal1 [expr {$x - 0.13}] [expr {[lindex $ys 0] - 0.145}] [expr {$x + 0.13}] [expr {[lindex $ys end] + 0.145}]
}

# bitlines and supply straps through the cell
set height [expr {$pair_top + 1.30}]
set sense_amp_height $height
rect metal2 [expr {$bl_x - $bitline_width / 2}] [expr {$pair_bottom}] [expr {$bl_x + $bitline_width / 2}] $height
rect metal2 [expr {$blb_x - $bitline_width / 2}] [expr {$pair_bottom}] [expr {$blb_x + $bitline_width / 2}] $height
rect metal2 [expr {$vss_strap_x - $strap_width / 2}] 0 [expr {$vss_strap_x + $strap_width / 2}] $height
rect metal2 [expr {$vdd_strap_x - $strap_width / 2}] 0 [expr {$vdd_strap_x + $strap_width / 2}] $height

# ports
pin BL metal2 0.35 [expr {$height - 0.60}] 0.65 [expr {$height - 0.10}] 1
pin BLB metal2 4.35 [expr {$height - 0.60}] 4.65 [expr {$height - 0.10}] 2
pin VSS metal1 0.40 0.35 0.90 0.72 6 ground

puts "lubsr6_sense_amp: $slice_width x $height um, input pair only"
