Precharge unit testbench

* Supplies
vdd vdd 0 {vdd}
vdut vdd vdd_dut 0

* Controls through kit buffers
* Both lines start precharged, BL is written to 0 V, then precharge returns at 10 ns.
vdin din_in 0 0
vdle dle_in 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vwden wden_in 0 pwl(0 0 3n 0 3.1n {vdd} 9n {vdd} 9.1n 0)
vpre pre_in 0 pwl(0 0 2n 0 2.1n {vdd} 10n {vdd} 10.1n 0 20n 0 20.1n {vdd})
xbdin din_in 0 0 vdd vdd din sky130_fd_sc_hd__buf_2
xbdle dle_in 0 0 vdd vdd dle sky130_fd_sc_hd__buf_2
xbwden wden_in 0 0 vdd vdd wden sky130_fd_sc_hd__buf_2
xbpre pre_in 0 0 vdd vdd pre_n sky130_fd_sc_hd__buf_4
* PRE_N wire along 17 columns, about 0.6 fF/um over 40 um
cpre pre_n 0 25f

* Device under test
xdut bl blb pre_n vdd_dut lubsr6_precharge
xwd bl blb din dle wden vdd 0 lubsr6_write_driver
xc0 bl blb 0 vdd 0 q0 qb0 lubsr6_bitcell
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

* The other 16 precharges on PRE_N
xp1 vdd vdd pre_n vdd lubsr6_precharge
xp2 vdd vdd pre_n vdd lubsr6_precharge
xp3 vdd vdd pre_n vdd lubsr6_precharge
xp4 vdd vdd pre_n vdd lubsr6_precharge
xp5 vdd vdd pre_n vdd lubsr6_precharge
xp6 vdd vdd pre_n vdd lubsr6_precharge
xp7 vdd vdd pre_n vdd lubsr6_precharge
xp8 vdd vdd pre_n vdd lubsr6_precharge
xp9 vdd vdd pre_n vdd lubsr6_precharge
xp10 vdd vdd pre_n vdd lubsr6_precharge
xp11 vdd vdd pre_n vdd lubsr6_precharge
xp12 vdd vdd pre_n vdd lubsr6_precharge
xp13 vdd vdd pre_n vdd lubsr6_precharge
xp14 vdd vdd pre_n vdd lubsr6_precharge
xp15 vdd vdd pre_n vdd lubsr6_precharge
xp16 vdd vdd pre_n vdd lubsr6_precharge

.ic v(q0)=0 v(q1)={vdd} v(q2)=0 v(q3)={vdd} v(q4)=0 v(q5)={vdd} v(q6)=0 v(q7)={vdd}
+ v(q8)=0 v(q9)={vdd} v(q10)=0 v(q11)={vdd} v(q12)=0 v(q13)={vdd} v(q14)=0 v(q15)={vdd}

.tran 10p 40n
.save v(vdd) v(bl) v(blb) v(pre_n) i(vdut)

.control
run

* Restore time from PRE_N falling
meas tran vdd_v find v(vdd) at=1n
let half = vdd_v/2
let near = vdd_v - 0.02
meas tran bl_start find v(bl) at=10n
meas tran t_bl trig v(pre_n) val=$&half fall=1 targ v(bl) val=$&near rise=1
let split = v(blb) - v(bl)
meas tran t_eq trig v(pre_n) val=$&half fall=1 targ split val=0.02 fall=1
meas tran blb_min min v(blb) from=10n to=20n

* Off current with the bitlines left at 0 V, as in sleep
meas tran i_off avg i(vdut) from=30n to=39n

echo "bl_start_v = $&bl_start"
echo "blb_min_v = $&blb_min"
if t_bl > 0
  if t_eq > 0
    let t = t_bl
    if t_eq > t_bl
      let t = t_eq
    end
    let x = t*1e9
    echo "t_restore_ns = $&x"
  end
end
let x = i_off*1e12
echo "i_off_pa = $&x"
.endc
.end
