Write driver unit testbench

* Supplies
vdd vdd 0 {vdd}
vdut vdd vdd_dut 0

* Controls through kit buffers
* A 1 is latched at 4 ns and written at 5 ns, a 0 at 13 ns and written at 15 ns.
* DIN changes just after each latch closes, to show that it holds.
vdin din_in 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 13.5n 0 13.6n {vdd})
vdle dle_in 0 pwl(0 {vdd} 4n {vdd} 4.1n 0 12n 0 12.1n {vdd} 13n {vdd} 13.1n 0)
vwden wden_in 0 pwl(0 0 5n 0 5.1n {vdd} 8.5n {vdd} 8.6n 0 15n 0 15.1n {vdd} 18.5n {vdd} 18.6n 0)
vpre pre_in 0 pwl(0 0 4n 0 4.1n {vdd} 9n {vdd} 9.1n 0 14n 0 14.1n {vdd} 19n {vdd} 19.1n 0)
vwlen wlen_in 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 8n 0 8.1n {vdd} 15n {vdd} 15.1n 0 18n 0 18.1n {vdd})
xbdin din_in 0 0 vdd vdd din sky130_fd_sc_hd__buf_2
xbdle dle_in 0 0 vdd vdd dle sky130_fd_sc_hd__buf_2
xbwden wden_in 0 0 vdd vdd wden sky130_fd_sc_hd__buf_4
xbpre pre_in 0 0 vdd vdd pre_n sky130_fd_sc_hd__buf_4
xbwlen wlen_in 0 0 vdd vdd wlen_n sky130_fd_sc_hd__buf_2
* the other 15 columns and 10 fF of wire: DLE 2 fF, WDEN 6 fF and PRE_N 8 fF of gate each
cdle dle 0 40f
cwden wden 0 100f
cpre pre_n 0 130f

* Device under test
* Supply and bitline pin currents go through zero-volt sources.
vbl_meter bl bl_dut 0
vblb_meter blb blb_dut 0
xdut bl_dut blb_dut din dle wden vdd_dut 0 lubsr6_write_driver

* Column: precharge, 16 cells, bitline wire
xpre bl blb pre_n vdd lubsr6_precharge
* word line at full VDD through a row driver in write mode
xrow 0 0 wlen_n wl0 vdd vdd 0 lubsr6_row_driver
* the other 15 columns of the word line
cwl wl0 0 30f
xc0 bl blb wl0 vdd 0 q0 qb0 lubsr6_bitcell
xc1 bl blb 0 vdd 0 q1 qb1 lubsr6_bitcell
xc2 bl blb 0 vdd 0 q2 qb2 lubsr6_bitcell
xc3 bl blb 0 vdd 0 q3 qb3 lubsr6_bitcell
xc4 bl blb 0 vdd 0 q4 qb4 lubsr6_bitcell
xc5 bl blb 0 vdd 0 q5 qb5 lubsr6_bitcell
xc6 bl blb 0 vdd 0 q6 qb6 lubsr6_bitcell
xc7 bl blb 0 vdd 0 q7 qb7 lubsr6_bitcell
xc8 bl blb 0 vdd 0 q8 qb8 lubsr6_bitcell
xc9 bl blb 0 vdd 0 q9 qb9 lubsr6_bitcell
xc10 bl blb 0 vdd 0 q10 qb10 lubsr6_bitcell
xc11 bl blb 0 vdd 0 q11 qb11 lubsr6_bitcell
xc12 bl blb 0 vdd 0 q12 qb12 lubsr6_bitcell
xc13 bl blb 0 vdd 0 q13 qb13 lubsr6_bitcell
xc14 bl blb 0 vdd 0 q14 qb14 lubsr6_bitcell
xc15 bl blb 0 vdd 0 q15 qb15 lubsr6_bitcell
* bitline wire, 25 fF less the cells' own junctions
cbl bl 0 22f
cblb blb 0 22f

* Start the written cell at 0 and the others in a checkerboard
.ic v(q0)=0 v(q1)={vdd} v(q2)=0 v(q3)={vdd} v(q4)=0 v(q5)={vdd} v(q6)=0 v(q7)={vdd}
+ v(q8)=0 v(q9)={vdd} v(q10)=0 v(q11)={vdd} v(q12)=0 v(q13)={vdd} v(q14)=0 v(q15)={vdd}

.tran 10p 30n
.save v(vdd) v(bl) v(blb) v(wl0) v(q0) v(qb0) v(wden) v(q1) v(q2) i(vbl_meter) i(vblb_meter) i(vdut)

.control
run

* Write a 1, then a 0
meas tran vdd_v find v(vdd) at=1n
let half = vdd_v/2
meas tran t_write1 trig v(wl0) val=$&half rise=1 targ v(q0) val=$&half rise=1
meas tran t_write0 trig v(wl0) val=$&half rise=2 targ v(q0) val=$&half fall=1
meas tran q_after1 find v(q0) at=12n
meas tran q_after0 find v(q0) at=22n
meas tran bl_min1 min v(bl) from=5n to=9n
meas tran blb_min0 min v(blb) from=15n to=19n
meas tran blb_low1 min v(blb) from=5n to=9n
meas tran q1_end find v(q1) at=29n
meas tran q2_end find v(q2) at=29n

* Off leakage of the pull-downs into precharged bitlines
meas tran i_bl_off avg i(vbl_meter) from=25n to=29n
meas tran i_blb_off avg i(vblb_meter) from=25n to=29n
meas tran i_static avg i(vdut) from=25n to=29n

let errors = 0
if q_after1 < half
  let errors = errors + 1
end
if q_after0 > half
  let errors = errors + 1
end
if q1_end < half
  let errors = errors + 1
end
if q2_end > half
  let errors = errors + 1
end
echo "errors = $&errors"
if t_write1 > 0
  let x = t_write1*1e9
  echo "t_write1_ns = $&x"
end
if t_write0 > 0
  let x = t_write0*1e9
  echo "t_write0_ns = $&x"
end
echo "blb_low_v = $&blb_low1"
* The line that is not driven dips while the cell still holds its old state.
let x = bl_min1
if blb_min0 < x
  let x = blb_min0
end
echo "far_line_min_v = $&x"
let x = (i_bl_off + i_blb_off)*1e12/2
echo "i_bitline_off_pa = $&x"
let x = i_static*1e9
echo "i_static_na = $&x"
.endc
.end
