# lubsr6 leaf cells to GDS

set layout_dir [file dirname [info script]]
file mkdir build/gds
drc off

# draw each leaf and write it on its own
foreach cell {lubsr6_bitcell lubsr6_precharge lubsr6_write_driver lubsr6_sense_amp} {
    source [file join $layout_dir $cell.tcl]
    load $cell -silent
    gds write build/gds/$cell.gds
    puts "$cell: wrote build/gds/$cell.gds"
}
quit -noprompt
