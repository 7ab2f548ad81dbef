# lubsr6 column slice

set layout_dir [file dirname [info script]]
source [file join $layout_dir lubsr6_tracks.tcl]
source [file join $layout_dir lubsr6_paint.tcl]
drc off

# take the output path and the sense amplifier switch from the environment
set gds_path build/gds/lubsr6_column.gds
if {[info exists env(COLUMN_GDS)]} { set gds_path $env(COLUMN_GDS) }
set sense_amp_script [file join $layout_dir lubsr6_sense_amp.tcl]
set with_sense_amp [file exists $sense_amp_script]
if {[info exists env(COLUMN_SENSE_AMP)] && !$env(COLUMN_SENSE_AMP)} { set with_sense_amp 0 }

# draw the leaves; the array cell carries no ports of its own
set bitcell_ports 0
foreach cell {lubsr6_bitcell lubsr6_precharge lubsr6_write_driver} {
    source [file join $layout_dir $cell.tcl]
}
if {$with_sense_amp} {
    source $sense_amp_script
    load lubsr6_sense_amp -silent
    if {![info exists sense_amp_height]} {
        select top cell
        set sense_amp_height [lindex [box values] 3]
    }
} else {
    puts "lubsr6_column: no sense amplifier placed"
}

# stack the cells upwards from the sense amplifier's top edge
load lubsr6_column -silent
set precharge_y $write_driver_height
set array_y [expr {$precharge_y + $precharge_height}]

# place a cell by its origin, mirrored top to bottom about that origin if asked
proc place {cell name x y {mirror 0}} {
    units microns
    if {$mirror} {
        getcell $cell v child 0 0 parent $x $y
    } else {
        getcell $cell child 0 0 parent $x $y
    }
    identify $name
}

puts "lubsr6_column: placing periphery"
place lubsr6_write_driver xwd 0 0
place lubsr6_precharge xpre 0 $precharge_y
if {$with_sense_amp} {
    place lubsr6_sense_amp xsa 0 [expr {$sense_amp_top - $sense_amp_height}]
}

# mirror odd rows so that each pair shares its n-well rail and each
# neighbouring pair shares its substrate rail
puts "lubsr6_column: placing 16 rows"
for {set row 0} {$row < 16} {incr row} {
    set y [expr {$array_y + $row * $bitcell_height}]
    if {$row % 2} {
        place lubsr6_bitcell xcell$row 0 [expr {$y + $bitcell_height}] 1
    } else {
        place lubsr6_bitcell xcell$row 0 $y
    }
}

# label each row's word line strap
for {set row 0} {$row < 16} {incr row} {
    set base [expr {$array_y + $row * $bitcell_height}]
    if {$row % 2} {
        set y1 [expr {$base + $bitcell_height - 0.96}]
    } else {
        set y1 [expr {$base + 0.65}]
    }
    set y2 [expr {$y1 + 0.31}]
    rect metal1 0.05 $y1 0.45 $y2
    pin WL$row metal1 0.05 $y1 0.45 $y2 [expr {16 - $row}]
}

# copy a port label of a placed leaf, raised by y_offset, to the top cell
proc copy_port {cell name y_offset index {use signal}} {
    load $cell -silent
    set_box 0 0 0 0
    findlabel $name
    lassign [box values] x1 y1 x2 y2
    select area label
    set layer [lindex [setlabel layer] [lsearch -exact [setlabel text] $name]]
    select clear
    load lubsr6_column -silent
    set y1 [expr {$y1 + $y_offset}]
    set y2 [expr {$y2 + $y_offset}]
    if {$x2 > $x1 && $y2 > $y1} { rect $layer $x1 $y1 $x2 $y2 }
    pin $name $layer $x1 $y1 $x2 $y2 $index $use
    puts [format "lubsr6_column: %s on %s at (%.3f, %.3f)" $name $layer $x1 $y1]
}

# label the periphery ports from the leaves' own labels
copy_port lubsr6_write_driver DIN 0 17
copy_port lubsr6_write_driver DLE 0 19
copy_port lubsr6_write_driver WDEN 0 20
copy_port lubsr6_precharge PRE_N $precharge_y 21
copy_port lubsr6_write_driver VDD 0 23 power
copy_port lubsr6_write_driver VSS 0 25 ground
if {$with_sense_amp} {
    set sense_amp_y [expr {$sense_amp_top - $sense_amp_height}]
    copy_port lubsr6_sense_amp DOUT $sense_amp_y 18
    copy_port lubsr6_sense_amp SAE $sense_amp_y 22
}

# label VDDA on the rail shared by rows 0 and 1
set vdda_y [expr {$array_y + $bitcell_height - 0.45}]
rect metal1 3.00 $vdda_y 3.40 [expr {$vdda_y + 0.40}]
pin VDDA metal1 3.00 $vdda_y 3.40 [expr {$vdda_y + 0.40}] 24 power

# write the stream file
load lubsr6_column -silent
file mkdir [file dirname $gds_path]
gds write $gds_path
puts "lubsr6_column: wrote $gds_path"
quit -noprompt
