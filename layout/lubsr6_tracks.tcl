# lubsr6 column slice tracks
#
# Lengths in um. x runs across the slice from its left edge, y up the column
# with y = 0 where the sense amplifier's top edge meets the write driver.
# Each leaf script draws its cell with its lower left corner at (0, 0) and
# leaves it loaded; it writes no file and does not quit. The sense amplifier
# script also sets sense_amp_height, and labels DOUT and SAE as ports on
# metal in its own cell; the column copies both labels to its top cell.

# slice
set slice_width 5.0
set sense_amp_top 0.0

# stack above the sense amplifier
set write_driver_height 12.80
set precharge_height 5.20
set bitcell_height 4.30

# bitlines, met2, vertical through the whole stack and into the sense amplifier
set bitline_layer metal2
set bitline_width 0.30
set bl_x 0.5
set blb_x 4.5

# supply straps, met2, vertical, one on each side of the centre so that BL
# and BLB see the same neighbours
# VSS runs the whole height. VDD runs through the write driver and the sense
# amplifier and ends at the precharge's VDD rail; VDDA, on the same track,
# runs through the array only.
set strap_layer metal2
set strap_width 0.40
set vss_strap_x 1.5
set vdd_strap_x 3.5
set vdda_strap_x 3.5

# sense amplifier output, met2, leaves at the sense amplifier's bottom edge
set dout_x 2.5

# horizontal rails and control lines, met1, full slice width so that
# neighbouring slices abut
set rail_layer metal1
set rail_width 0.48
set control_layer metal1
set control_width 0.30

# clearance from a cell's top and bottom edges, except for the met2 bitlines
# and straps that cross them
set edge_clearance 0.30
set edge_clearance_nwell 0.70
