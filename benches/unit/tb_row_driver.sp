Row driver unit testbench

* Supplies
* DUT supply and rail currents go through zero-volt sources to be measured alone.
vdd vdd 0 {vdd}
vdut vdd vdd_dut 0
vrail_src rail_src 0 pwl(0 {vdd-0.25} 29n {vdd-0.25} 29.3n {vdd} 52n {vdd} 52.3n {vdd-0.25})
rrail rail_src vrail 100
* decap of the underdrive rail
crail vrail 0 2p
vrail_dut vrail vrail_dut 0

* Inputs through kit buffers
vpa pa_in 0 pwl(0 0 100n 0 100.2n {vdd})
vpb pb_in 0 0
vwlen wlen_in 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 20n 0 20.1n {vdd} 40n {vdd} 40.1n 0 50n 0 50.1n {vdd})
xbpa pa_in 0 0 vdd vdd pa_n sky130_fd_sc_hd__buf_2
xbpb pb_in 0 0 vdd vdd pb_n sky130_fd_sc_hd__buf_2
xbwlen wlen_in 0 0 vdd vdd wlen_n sky130_fd_sc_hd__buf_4
* WLEN_N wire along 17 rows, about 0.6 fF/um over 30 um
cwlen wlen_n 0 20f

* Device under test
xdut pa_n pb_n wlen_n wl vrail_dut vdd_dut 0 lubsr6_row_driver
* word line: 16 pass gates plus wire
cwl wl 0 33f

* The other 16 row drivers on WLEN_N, deselected
xl1 vdd 0 wlen_n wl1 vrail vdd 0 lubsr6_row_driver
xl2 vdd 0 wlen_n wl2 vrail vdd 0 lubsr6_row_driver
xl3 vdd 0 wlen_n wl3 vrail vdd 0 lubsr6_row_driver
xl4 vdd 0 wlen_n wl4 vrail vdd 0 lubsr6_row_driver
xl5 vdd 0 wlen_n wl5 vrail vdd 0 lubsr6_row_driver
xl6 vdd 0 wlen_n wl6 vrail vdd 0 lubsr6_row_driver
xl7 vdd 0 wlen_n wl7 vrail vdd 0 lubsr6_row_driver
xl8 vdd 0 wlen_n wl8 vrail vdd 0 lubsr6_row_driver
xl9 0 vdd wlen_n wl9 vrail vdd 0 lubsr6_row_driver
xl10 0 vdd wlen_n wl10 vrail vdd 0 lubsr6_row_driver
xl11 0 vdd wlen_n wl11 vrail vdd 0 lubsr6_row_driver
xl12 0 vdd wlen_n wl12 vrail vdd 0 lubsr6_row_driver
xl13 vdd vdd wlen_n wl13 vrail vdd 0 lubsr6_row_driver
xl14 vdd vdd wlen_n wl14 vrail vdd 0 lubsr6_row_driver
xl15 vdd vdd wlen_n wl15 vrail vdd 0 lubsr6_row_driver
xl16 vdd vdd wlen_n wl16 vrail vdd 0 lubsr6_row_driver

.tran 10p 140n
.save v(vdd) v(vrail) v(wlen_n) v(wl) v(wl1) v(wl9) i(vdut) i(vrail_dut)

.control
run

* Read pulse on the underdriven rail
meas tran vdd_v find v(vdd) at=1n
meas tran vrail_read find v(vrail) at=19n
meas tran wl_read find v(wl) at=19n
let half = vdd_v/2
let wl_half = wl_read/2
meas tran t_read trig v(wlen_n) val=$&half fall=1 targ v(wl) val=$&wl_half rise=1
meas tran t_off_read trig v(wlen_n) val=$&half rise=1 targ v(wl) val=$&wl_half fall=1
meas tran wl_unsel_max max v(wl1) from=5n to=60n

* Write pulse on VDD
meas tran wl_write find v(wl) at=49n
let wl_half_write = wl_write/2
meas tran t_write trig v(wlen_n) val=$&half fall=2 targ v(wl) val=$&wl_half_write rise=2

* Sleep, row selected by PA_N and PB_N
meas tran i_vdd_sel avg i(vdut) from=80n to=99n
meas tran i_rail_sel avg i(vrail_dut) from=80n to=99n
meas tran wl_sleep max v(wl) from=60n to=99n

* Sleep, row deselected
meas tran i_vdd_unsel avg i(vdut) from=120n to=139n
meas tran i_rail_unsel avg i(vrail_dut) from=120n to=139n

if t_read > 0
  let x = t_read*1e9
  echo "t_wl_read_ns = $&x"
end
if t_off_read > 0
  let x = t_off_read*1e9
  echo "t_wl_off_ns = $&x"
end
if t_write > 0
  let x = t_write*1e9
  echo "t_wl_write_ns = $&x"
end
let x = vrail_read - wl_read
echo "wl_drop_read_mv = $&x"
echo "wl_read_v = $&wl_read"
echo "wl_unsel_max_v = $&wl_unsel_max"
echo "wl_sleep_v = $&wl_sleep"
let x = (i_vdd_sel + i_rail_sel)*1e9
echo "i_sleep_sel_na = $&x"
let x = (i_vdd_unsel + i_rail_unsel)*1e9
echo "i_sleep_unsel_na = $&x"
let x = i_rail_unsel*1e9
echo "i_rail_unsel_na = $&x"
.endc
.end
