# lubsr6 sense amplifier

source [file join [file dirname [info script]] lubsr6_tracks.tcl]
source [file join [file dirname [info script]] lubsr6_paint.tcl]

puts "lubsr6_sense_amp: drawing"
load lubsr6_sense_amp -silent
set sense_amp_height 26.70
set height $sense_amp_height

# contact a diffusion terminal at x across its width, li over the contacts
proc terminal {type x y1 y2} {
    set count [expr {max(1, int(($y2 - $y1 - 0.32) / 0.34 + 1e-6) + 1)}]
    set middle [expr {($y1 + $y2) / 2.0}]
    set first [expr {$middle - ($count - 1) * 0.17}]
    for {set index 0} {$index < $count} {incr index} {
        cut $type $x [expr {$first + $index * 0.34}]
    }
    set last [expr {$first + ($count - 1) * 0.34}]
    rect li [expr {$x - 0.085}] [expr {$first - 0.165}] [expr {$x + 0.085}] [expr {$last + 0.165}]
}

# contact a gate from li at (x, y)
proc gate_pad {x y} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    cut pc $x $y
    rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
}

# vertical gate of the given length
proc gate {x length y1 y2} {
    set half [expr {$length / 2.0}]
    rect poly [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# logic gate column, lengths below and above its contact
proc logic_gate {x y1 y_pad y2 lower upper} {
    gate $x $lower $y1 $y_pad
    gate $x $upper $y_pad $y2
    gate_pad $x $y_pad
}

# li to met1
proc li_up {x y} {
    cut mcon $x $y
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}

# met1 to met2
proc met1_up {x y} {
    cut via1 $x $y 0.26
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# supply rail on met1 over a tap, li broken where signals cross under it
proc rail {tap contact y {gaps {}}} {
    global slice_width
    rect $tap 0.30 [expr {$y - 0.185}] 4.70 [expr {$y + 0.185}]
    rect metal1 0 [expr {$y - 0.24}] $slice_width [expr {$y + 0.24}]
    set left 0.30
    foreach gap $gaps {
        rect li $left [expr {$y - 0.085}] [expr {$gap - 0.255}] [expr {$y + 0.085}]
        set left [expr {$gap + 0.255}]
    }
    rect li $left [expr {$y - 0.085}] 4.70 [expr {$y + 0.085}]
    foreach x {0.55 1.50 2.50 3.50 4.45} {
        set clear 1
        foreach gap $gaps {
            if {abs($x - $gap) < 0.40} { set clear 0 }
        }
        if {$clear} {
            cut $contact $x $y
            cut mcon $x $y
        }
    }
}

# vertical bitline, strap or signal on met2
proc track {x width y1 y2} {
    rect metal2 [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# substrate tap and VSS rail on the bottom edge
puts "lubsr6_sense_amp: tail and input pair"
rail psd psc 0.535
met1_up $vss_strap_x 0.535

# tail device: gate across the slice, VSS below, TAIL above
rect ndiff 2.00 1.00 3.00 1.75
foreach x {2.25 2.75} {
    cut ndc $x 1.15
    cut ndc $x 1.60
}
rect li 1.585 1.065 3.415 1.235
rect li 1.585 1.515 3.415 1.685
rect li 1.665 0.45 1.835 1.235
rect li 3.165 0.45 3.335 1.235
rect poly 1.09 1.30 3.70 1.45
rect poly 3.645 1.21 3.915 1.54
cut pc 3.78 1.375
rect li 3.695 1.21 3.865 1.54
li_up 3.78 1.375
rect metal1 2.87 1.23 3.78 1.52
met1_up 3.00 1.375
li_up 2.50 1.60

# Run a second SAED track over X_L, fed from the far end of the tail gate,
# so that SAED couples into X_L and X_R alike; the first track lies over X_R.
rect poly 1.09 1.21 1.36 1.54
cut pc 1.225 1.375
rect li 1.14 1.21 1.31 1.54
li_up 1.225 1.375
rect metal1 1.225 1.215 2.00 1.535
met1_up 2.00 1.375

# input pair: fingers of 1.5 x 0.25 um across the slice, stacked up the cell
set pair_left 1.75
set pair_right 3.25
set terminal 0.30
set gate_length 0.25

# Order the fingers A B | B A from the bottom in two strips, so that both
# devices share one centroid. Split X_R between the strips so that X_L and
# X_R each get two end terminals: with one shared X_R terminal the drain
# junctions alone offset the extracted amplifier by about 30 mV.
set strips {
    {2.05 {X_L A TAIL B X_R}}
    {4.22 {X_R B TAIL A X_L}}
}
set net_x [dict create X_L 2.00 TAIL 2.50 X_R 3.00]
set gate_ys {}
foreach strip $strips {
    lassign $strip y parts
    set bottom $y
    foreach part $parts {
        if {[dict exists $net_x $part]} {
            set middle [expr {$y + $terminal / 2.0}]
            foreach x {2.00 2.50 3.00} { cut ndc $x $middle }
            rect li 1.835 [expr {$middle - 0.085}] 3.165 [expr {$middle + 0.085}]
            cut mcon [dict get $net_x $part] $middle
            set y [expr {$y + $terminal}]
        } else {
            set middle [expr {$y + $gate_length / 2.0}]
            if {$part eq "A"} {
                rect poly 1.05 $y [expr {$pair_right + 0.13}] [expr {$y + $gate_length}]
                set x 1.25
            } else {
                rect poly [expr {$pair_left - 0.13}] $y 3.95 [expr {$y + $gate_length}]
                set x 3.75
            }
            # Widen the poly around the contact, which a 0.25 um finger cannot enclose
            rect poly [expr {$x - 0.135}] [expr {$middle - 0.165}] [expr {$x + 0.135}] [expr {$middle + 0.165}]
            cut pc $x $middle
            rect li [expr {$x - 0.085}] [expr {$middle - 0.165}] [expr {$x + 0.085}] [expr {$middle + 0.165}]
            cut mcon $x $middle
            lappend gate_ys $middle
            set y [expr {$y + $gate_length}]
        }
    }
    rect ndiff $pair_left $bottom $pair_right $y
}
set pair_top $y

# Put field-poly dummies at both ends of the stack, so that the outer
# fingers see a poly neighbour; they cross no diffusion and add no device.
rect poly $pair_left 1.825 $pair_right 1.975
rect poly $pair_left [expr {$pair_top + 0.075}] $pair_right [expr {$pair_top + 0.225}]

# X_L and X_R up to the latch, TAIL down to the tail device
rect metal1 1.87 2.055 2.13 8.10
rect metal1 2.87 2.055 3.13 8.10
rect metal1 2.37 1.455 2.63 5.315

# SBL and SBLB gate straps of equal length, out to their met2 tracks
set strap_y [tcl::mathfunc::min {*}$gate_ys]
set strap_bottom [expr {$strap_y - 0.145}]
set strap_top [expr {[tcl::mathfunc::max {*}$gate_ys] + 0.145}]
rect metal1 1.12 $strap_bottom 1.38 $strap_top
rect metal1 3.62 $strap_bottom 3.88 $strap_top
rect metal1 0.37 [expr {$strap_y - 0.16}] 1.25 [expr {$strap_y + 0.16}]
rect metal1 3.75 [expr {$strap_y - 0.16}] 4.63 [expr {$strap_y + 0.16}]
met1_up $bl_x $strap_y
met1_up $blb_x $strap_y

# latch: MN3 and MN4 below, MP3 and MP4 above, resets on top
puts "lubsr6_sense_amp: latch"
rect nwell 0 8.44 $slice_width 13.60
rect ndiff 1.10 7.10 2.20 8.10
rect ndiff 2.80 7.10 3.90 8.10
rect pdiff 1.10 8.70 3.90 9.70
foreach x {1.30 2.00 3.00 3.70} { terminal ndc $x 7.10 8.10 }
foreach x {2.00 3.00} {
    foreach y {7.26 7.94} { cut mcon $x $y }
}
foreach x {1.30 2.50 3.70} { terminal pdc $x 8.70 9.70 }
foreach y {8.86 9.54} { cut mcon 2.50 $y }
rect metal1 2.37 8.70 2.63 12.03
gate 1.65 0.30 6.97 10.185
gate 3.35 0.30 6.97 9.83

# cross coupling: OUT_L to the right gate below, OUT_R to the left gate above
gate_pad 3.35 8.38
rect li 1.215 8.295 3.435 8.465
gate_pad 1.65 10.02
rect li 1.565 9.935 3.785 10.105
rect li 1.215 7.095 1.385 10.79
rect li 3.615 7.095 3.785 10.79

# OUT_L and OUT_R up to met2
li_up 1.30 10.02
rect metal1 0.845 9.86 1.30 10.18
met1_up 0.975 10.02
li_up 3.70 10.02
rect metal1 3.70 9.86 4.155 10.18
met1_up 4.025 10.02

# output resets on SAED: VDD, OUT_L | OUT_R, VDD
rect pdiff 0.55 10.35 1.50 10.90
rect pdiff 3.50 10.35 4.45 10.90
foreach x {0.75 1.30 3.70 4.25} { terminal pdc $x 10.35 10.90 }
foreach x {1.025 3.975} { gate $x 0.15 10.22 11.36 }
rect poly 0.95 11.03 4.05 11.36
gate_pad 3.35 11.225
li_up 3.35 11.225
rect metal1 2.87 11.065 3.35 11.385
met1_up 3.00 11.225
rect li 0.665 10.46 0.835 11.87
rect li 4.165 10.46 4.335 11.87

# VDD rail between the latch and the first logic row
rail nsd nsc 11.79
met1_up $vdd_strap_x 11.79

# first logic row: SET, SETB, RESETB, RESET inverters, p-diffusion below
puts "lubsr6_sense_amp: set and reset inverters"
rect pdiff 0.235 12.30 1.16 13.30
rect pdiff 1.43 12.30 2.355 12.72
rect pdiff 2.645 12.30 3.57 12.72
rect pdiff 3.84 12.30 4.765 13.30
rect ndiff 0.235 14.40 1.16 14.82
rect ndiff 1.43 14.40 2.355 14.82
rect ndiff 2.645 14.40 3.57 14.82
rect ndiff 3.84 14.40 4.765 14.82
foreach {x y1 y2} {0.38 12.30 13.30 1.015 12.30 13.30 1.575 12.30 12.72 2.21 12.30 12.72
                    2.79 12.30 12.72 3.425 12.30 12.72 3.985 12.30 13.30 4.62 12.30 13.30} {
    terminal pdc $x $y1 $y2
}
foreach x {0.38 1.015 1.575 2.21 2.79 3.425 3.985 4.62} { terminal ndc $x 14.40 14.82 }
logic_gate 0.675 12.17 13.70 14.95 0.25 0.15
logic_gate 1.87 12.17 13.70 14.95 0.15 0.25
logic_gate 3.13 12.17 13.70 14.95 0.15 0.25
logic_gate 4.325 12.17 13.70 14.95 0.25 0.15

# supplies to the rails, outputs across
foreach x {0.38 1.575 3.425 4.62} {
    rect li [expr {$x - 0.085}] 11.70 [expr {$x + 0.085}] 12.60
    rect li [expr {$x - 0.085}] 14.50 [expr {$x + 0.085}] 15.425
}
foreach x {1.015 3.985} { rect li [expr {$x - 0.085}] 12.295 [expr {$x + 0.085}] 16.775 }
foreach x {2.21 2.79} { rect li [expr {$x - 0.085}] 12.345 [expr {$x + 0.085}] 14.775 }
rect li 0.93 13.615 1.955 13.785
rect li 3.045 13.615 4.07 13.785

# OUT_L and OUT_R in from met2
li_up 0.675 13.70
rect metal1 0.675 13.54 0.975 13.86
met1_up 0.975 13.70
li_up 4.325 13.70
rect metal1 4.025 13.54 4.325 13.86
met1_up 4.025 13.70

# SETB and RESETB out to met2
li_up 2.21 14.61
rect metal1 0.975 14.45 2.21 14.77
met1_up 0.975 14.61
li_up 2.79 14.61
rect metal1 2.79 14.45 4.025 14.77
met1_up 4.025 14.61

# VSS rail, SET and RESET pass under it in li
rail psd psc 15.34 {1.015 3.985}
met1_up $vss_strap_x 15.34

# NOR latch: VSS, SET, Q_N, Q, VSS | VSS, Q_N, Q, RESET, VSS below and
# VDD, SET, Q, Q_N | Q, Q_N, RESET, VDD above
puts "lubsr6_sense_amp: output latch"
rect nwell 0 17.00 $slice_width 21.05
rect ndiff 0.53 15.86 2.18 16.28
rect ndiff 2.82 15.86 4.47 16.28
rect pdiff 0.53 17.35 2.18 18.35
rect pdiff 2.82 17.35 4.47 18.35
foreach x {0.675 1.355 2.035 2.965 3.645 4.325} { terminal ndc $x 15.86 16.28 }
foreach x {0.675 2.035 2.965 4.325} { terminal pdc $x 17.35 18.35 }
foreach x {1.015 1.695 3.305 3.985} { logic_gate $x 15.73 16.61 18.48 0.15 0.25 }
foreach x {0.675 2.035 2.965 4.325} {
    rect li [expr {$x - 0.085}] 15.255 [expr {$x + 0.085}] 16.10
}
foreach x {0.675 4.325} { rect li [expr {$x - 0.085}] 18.00 [expr {$x + 0.085}] 18.92 }

# Q_N: middle of the left n-row, right end of the left p-row, right inner gate
rect li 1.27 15.905 1.44 17.115
rect li 1.27 16.945 2.12 17.115
rect li 1.95 16.525 2.12 17.35
rect li 1.95 16.525 3.39 16.695

# Q: middle of the right n-row, left end of the right p-row, left inner gate
rect li 3.56 15.905 3.73 17.115
rect li 2.88 16.945 3.73 17.115
rect li 2.88 16.945 3.05 17.35
li_up 3.645 16.61
li_up 1.695 16.61
rect metal1 1.695 16.465 3.645 16.755

# VDD rail, Q_N passes under it in li
rail nsd nsc 18.835 {2.035}
met1_up $vdd_strap_x 18.835
rect li 1.95 18.00 2.12 21.315

# output buffer and SAE delay: VDD, Q_N, DOUT | SAE_N, SAE, VDD, SAE_N, SAED
puts "lubsr6_sense_amp: output buffer and SAE delay"
rect pdiff 1.55 19.32 2.52 20.82
rect pdiff 2.79 19.32 4.35 19.74
rect pdiff 3.425 19.32 4.35 20.16
rect ndiff 1.55 21.48 2.52 22.32
rect ndiff 2.79 21.90 4.35 22.32
terminal pdc 1.695 19.32 20.82
terminal pdc 2.375 19.32 20.82
terminal pdc 2.935 19.32 19.74
terminal pdc 3.57 19.32 19.74
terminal pdc 4.205 19.32 20.16
terminal ndc 1.695 21.48 22.32
terminal ndc 2.375 21.48 22.32
foreach x {2.935 3.57 4.205} { terminal ndc $x 21.90 22.32 }
logic_gate 2.035 19.19 21.15 22.45 0.25 0.15
logic_gate 3.275 19.19 21.45 22.45 0.15 0.25
logic_gate 3.865 19.19 20.85 22.45 0.25 0.15
foreach x {1.695 3.57} {
    rect li [expr {$x - 0.085}] 18.75 [expr {$x + 0.085}] 19.60
    rect li [expr {$x - 0.085}] 22.00 [expr {$x + 0.085}] 22.92
}
rect li 2.29 19.395 2.46 22.235
rect li 2.85 19.365 3.02 22.275
rect li 4.12 19.405 4.29 22.275

# DOUT and SAED down on met2
li_up 2.375 19.56
rect metal1 2.375 19.40 2.50 19.72
met1_up 2.50 19.56
li_up 4.205 19.57
rect metal1 3.00 19.41 4.205 19.73
met1_up 3.00 19.57

# SAE in from met2, SAE_N across to the second inverter
li_up 3.275 21.45
rect metal1 3.00 21.29 3.275 21.61
met1_up 3.00 21.45
li_up 2.935 20.85
li_up 3.865 20.85
rect metal1 2.935 20.705 3.865 20.995

# VSS rail
rail psd psc 22.835
met1_up $vss_strap_x 22.835

# input switches and restores: BL, SAE, SBL, SETB, VDD, RESETB, SBLB, SAE, BLB
puts "lubsr6_sense_amp: input switches"
rect nwell 0 23.80 $slice_width 25.95
rect pdiff 0.50 24.27 4.50 24.69
foreach x {0.67 1.16 2.50 3.84 4.33} { terminal pdc $x 24.27 24.69 }
gate 0.915 0.15 23.335 24.82
gate 4.085 0.15 23.335 24.82
rect poly 1.58 24.14 2.08 25.215
rect poly 2.92 24.14 3.42 25.215
gate_pad 0.915 23.50
gate_pad 4.085 23.50

# SAE line across the slice
rect metal1 0 23.35 $slice_width 23.65
cut mcon 0.915 23.50
cut mcon 4.085 23.50
cut via1 3.00 23.50 0.26
rect metal2 2.87 23.34 3.13 23.66

# bitlines in, SBL and SBLB up from their tracks
li_up 0.67 24.48
rect metal1 0.37 24.32 0.80 24.64
met1_up $bl_x 24.48
li_up 4.33 24.48
rect metal1 4.20 24.32 4.63 24.64
met1_up $blb_x 24.48
met1_up $bl_x 23.98
rect metal1 0.37 23.82 1.275 24.14
li_up 1.16 24.48
rect metal1 1.045 23.82 1.275 24.625
met1_up $blb_x 23.98
rect metal1 3.725 23.82 4.63 24.14
li_up 3.84 24.48
rect metal1 3.725 23.82 3.955 24.625

# SETB and RESETB in from met2
gate_pad 1.83 25.05
li_up 1.83 25.05
rect metal1 0.975 24.89 1.83 25.21
met1_up 0.975 25.05
gate_pad 3.17 25.05
li_up 3.17 25.05
rect metal1 3.17 24.89 4.025 25.21
met1_up 4.025 25.05

# n-well tap, VDD to the strap
rect nsd 1.98 25.365 3.02 25.735
rect li 1.98 25.465 3.02 25.635
cut nsc 2.25 25.55
cut nsc 2.75 25.55
rect li 2.415 24.315 2.585 25.635
li_up 2.75 25.55
rect metal1 2.75 25.39 3.50 25.71
met1_up $vdd_strap_x 25.55

# met2: bitlines from the top edge, straps, and the signal tracks
track $bl_x $bitline_width 24.32 $height
track $blb_x $bitline_width 24.32 $height
track $vss_strap_x $strap_width 0 $height
track $vdd_strap_x $strap_width 0 $height
track $bl_x 0.26 $strap_y 24.14
track $blb_x 0.26 $strap_y 24.14
track 0.975 0.26 9.86 13.86
track 4.025 0.26 9.86 13.86
track 0.975 0.26 14.45 25.21
track 4.025 0.26 14.45 25.21
track $dout_x 0.26 0 19.72
track 3.00 0.26 1.215 19.73
track 2.00 0.26 1.215 10.90
track 3.00 0.26 21.29 23.66

# ports
pin BL metal2 0.35 [expr {$height - 0.60}] 0.65 [expr {$height - 0.10}] 1
pin BLB metal2 4.35 [expr {$height - 0.60}] 4.65 [expr {$height - 0.10}] 2
pin SAE metal1 0 23.35 $slice_width 23.65 3
pin DOUT metal2 2.37 0 2.63 0.50 4
pin VDD metal1 0 11.55 $slice_width 12.03 5 power
pin VSS metal1 0 0.295 $slice_width 0.775 6 ground

puts "lubsr6_sense_amp: $slice_width x $height um"
