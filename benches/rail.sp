lubsr6 underdrive rail, DC drop at the four trim codes

* supplies; the bench supply feeds the drivers and is not counted
vdd vdd 0 {vdd}
vbench vb 0 {vdd}

* controls through kit buffers: bleed on, read mode, no word line
xdrv_bleed src_bleed 0 0 vb vb bleed_en sky130_fd_sc_hd__buf_2
xdrv_wmode src_wmode 0 0 vb vb wmode sky130_fd_sc_hd__buf_2
xdrv_wlen_n src_wlen_n 0 0 vb vb wlen_n sky130_fd_sc_hd__buf_2
xdrv_trim1 src_trim1 0 0 vb vb trim1 sky130_fd_sc_hd__buf_2
xdrv_trim0 src_trim0 0 0 vb vb trim0 sky130_fd_sc_hd__buf_2
vsrc_bleed src_bleed 0 {vdd}
vsrc_wmode src_wmode 0 0
vsrc_wlen_n src_wlen_n 0 {vdd}
vsrc_trim1 src_trim1 0 0
vsrc_trim0 src_trim0 0 0

* rail under test
xrail vdd 0 bleed_en trim1 trim0 wmode vrail lubsr6_wl_rail

* load of the decoder's 16 row drivers and the replica's copy, row 0 decoded
xrow0 0 0 wlen_n wl0 vrail vdd 0 lubsr6_row_driver
xrow1 vdd 0 wlen_n wl1 vrail vdd 0 lubsr6_row_driver
xrow2 vdd 0 wlen_n wl2 vrail vdd 0 lubsr6_row_driver
xrow3 vdd 0 wlen_n wl3 vrail vdd 0 lubsr6_row_driver
xrow4 0 vdd wlen_n wl4 vrail vdd 0 lubsr6_row_driver
xrow5 vdd vdd wlen_n wl5 vrail vdd 0 lubsr6_row_driver
xrow6 vdd vdd wlen_n wl6 vrail vdd 0 lubsr6_row_driver
xrow7 vdd vdd wlen_n wl7 vrail vdd 0 lubsr6_row_driver
xrow8 0 vdd wlen_n wl8 vrail vdd 0 lubsr6_row_driver
xrow9 vdd vdd wlen_n wl9 vrail vdd 0 lubsr6_row_driver
xrow10 vdd vdd wlen_n wl10 vrail vdd 0 lubsr6_row_driver
xrow11 vdd vdd wlen_n wl11 vrail vdd 0 lubsr6_row_driver
xrow12 0 vdd wlen_n wl12 vrail vdd 0 lubsr6_row_driver
xrow13 vdd vdd wlen_n wl13 vrail vdd 0 lubsr6_row_driver
xrow14 vdd vdd wlen_n wl14 vrail vdd 0 lubsr6_row_driver
xrow15 vdd vdd wlen_n wl15 vrail vdd 0 lubsr6_row_driver
xrow_replica 0 0 wlen_n rwl vrail vdd 0 lubsr6_row_driver

.control
save v(vdd) v(xrail.vwl)
op
set supply = "$&v(vdd)"

* step the trim sources through 00, 01, 10, 11
op
alter vsrc_trim0 dc = $supply
op
alter vsrc_trim1 dc = $supply
alter vsrc_trim0 dc = 0
op
alter vsrc_trim0 dc = $supply
op

* drop below VDD at each code, from the last four operating points
let drop00 = (op2.v(vdd) - op2.v(xrail.vwl)) * 1000
let drop01 = (op3.v(vdd) - op3.v(xrail.vwl)) * 1000
let drop10 = (op4.v(vdd) - op4.v(xrail.vwl)) * 1000
let drop11 = (op5.v(vdd) - op5.v(xrail.vwl)) * 1000

* count adjacent codes whose drop does not fall
let trim_order_errors = 0
if drop00 <= drop01
  let trim_order_errors = trim_order_errors + 1
end
if drop01 <= drop10
  let trim_order_errors = trim_order_errors + 1
end
if drop10 <= drop11
  let trim_order_errors = trim_order_errors + 1
end

echo "drop_00_mv = $&drop00"
echo "drop_01_mv = $&drop01"
echo "drop_mid_mv = $&drop10"
echo "drop_11_mv = $&drop11"
echo "trim_order_errors = $&trim_order_errors"
.endc
.end
