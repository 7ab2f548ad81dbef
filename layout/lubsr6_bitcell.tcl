# lubsr6 bitcell

source [file join [file dirname [info script]] lubsr6_tracks.tcl]
source [file join [file dirname [info script]] lubsr6_paint.tcl]

puts "lubsr6_bitcell: drawing"
load lubsr6_bitcell -silent
set height $bitcell_height
set top $height

# n-well over the pull-ups and the tap
rect nwell 0 2.60 $slice_width $top

# substrate tap and VSS rail on the bottom edge
rect psd 0.20 0 4.80 0.37
foreach x {0.60 1.50 2.50 3.50 4.40} { cut psc $x 0.185 }
rect li 0.20 0.10 4.80 0.27
rect metal1 0 0 $slice_width 0.36
foreach x {0.60 1.50 2.50 3.50 4.40} { cut mcon $x 0.185 }

# n-well tap and VDDA rail on the top edge
rect nsd 0.20 [expr {$top - 0.55}] 4.80 [expr {$top - 0.18}]
foreach x {0.60 1.50 2.50 3.50 4.40} { cut nsc $x [expr {$top - 0.365}] }
rect li 0.20 [expr {$top - 0.45}] 4.80 [expr {$top - 0.28}]
rect metal1 0 [expr {$top - 0.50}] $slice_width $top
foreach x {0.60 1.50 2.50 3.50 4.40} { cut mcon $x [expr {$top - 0.365}] }

# pass gates and pull-downs on one n-diffusion strip
rect ndiff 0.25 1.20 4.75 1.62
rect ndiff 0.93 1.20 4.07 2.04
foreach x {0.50 1.055 3.945 4.50} { cut ndc $x 1.41 }
cut ndc 2.50 1.62
rect poly 0.70 0.67 0.85 1.75
rect poly 4.15 0.67 4.30 1.75
rect poly 1.32 1.07 1.67 3.60
rect poly 3.33 1.07 3.68 3.60

# pull-ups
rect pdiff 0.93 3.05 4.07 3.47
foreach x {1.055 2.50 3.945} { cut pdc $x 3.26 }

# word line contacts and strap
rect poly 0.61 0.67 0.94 0.94
rect poly 4.06 0.67 4.39 0.94
cut pc 0.775 0.805
cut pc 4.225 0.805
rect li 0.69 0.64 0.86 0.97
rect li 4.14 0.64 4.31 0.97
cut mcon 0.775 0.805
cut mcon 4.225 0.805
rect metal1 0 0.65 $slice_width 0.96

# VSS and VDDA from the strip centres to the rails
rect li 2.415 0.10 2.585 1.79
rect li 2.415 3.09 2.585 [expr {$top - 0.28}]

# storage nodes and cross-coupling
rect li 0.97 1.24 1.14 3.43
rect li 3.86 1.24 4.03 3.43
cut pc 3.505 2.375
rect li 0.97 2.29 3.67 2.46
cut pc 1.495 2.715
rect li 1.33 2.63 4.03 2.80

# bitline contacts up to met2
foreach x {0.50 4.50} {
    rect li [expr {$x - 0.085}] 1.24 [expr {$x + 0.085}] 1.58
    cut mcon $x 1.41
    rect metal1 [expr {$x - 0.15}] 1.25 [expr {$x + 0.15}] 1.57
    cut via1 $x 1.41 0.26
}
rect metal2 [expr {$bl_x - $bitline_width / 2}] 0 [expr {$bl_x + $bitline_width / 2}] $top
rect metal2 [expr {$blb_x - $bitline_width / 2}] 0 [expr {$blb_x + $bitline_width / 2}] $top

# supply straps
rect metal2 [expr {$vss_strap_x - $strap_width / 2}] 0 [expr {$vss_strap_x + $strap_width / 2}] $top
rect metal2 [expr {$vdda_strap_x - $strap_width / 2}] 0 [expr {$vdda_strap_x + $strap_width / 2}] $top
cut via1 $vss_strap_x 0.18 0.26
cut via1 $vdda_strap_x [expr {$top - 0.225}] 0.26

# ports
# Leave them off when the column places the cell: its sixteen WL, Q and QB
# labels would otherwise merge into one net each in the flattened column.
if {![info exists bitcell_ports] || $bitcell_ports} {
    pin BL metal2 0.35 1.30 0.65 1.50 1
    pin BLB metal2 4.35 1.30 4.65 1.50 2
    pin WL metal1 1.80 0.70 2.20 0.91 3
    pin VDDA metal1 3.00 [expr {$top - 0.40}] 3.40 [expr {$top - 0.05}] 4 power
    pin VSS metal1 3.00 0.02 3.40 0.34 5 ground
    pin Q li 0.97 2.00 1.14 2.20 6
    pin QB li 3.86 2.00 4.03 2.20 7
}

puts "lubsr6_bitcell: $slice_width x $height um"
