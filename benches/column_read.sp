lubsr6 column slice read testbench

* supplies; the word-line buffers run from a bench rail at the mid-code level
vdd vdd 0 {vdd}
vvdda vdda 0 {vdd}
vrail vrail 0 {vdd - 0.3}
vbench vb 0 {vdd}

* Three 10 ns read cycles: row 0, row 15, row 0. Precharge ends 0.5 ns into
* each cycle, the word line opens at 1 ns, and SAE rises 1.5 ns later as the
* word line closes, as the replica ends a read in the macro.
vsrc_pre src_pre 0 pwl(0 0 0.5n 0 0.6n {vdd} 5n {vdd} 5.1n 0
+ 10.5n 0 10.6n {vdd} 15n {vdd} 15.1n 0 20.5n 0 20.6n {vdd} 25n {vdd} 25.1n 0)
vsrc_wl0 src_wl0 0 pwl(0 0 1n 0 1.1n {vdd} 2.5n {vdd} 2.6n 0 21n 0 21.1n {vdd} 22.5n {vdd} 22.6n 0)
vsrc_wl15 src_wl15 0 pwl(0 0 11n 0 11.1n {vdd} 12.5n {vdd} 12.6n 0)
vsrc_sae src_sae 0 pwl(0 0 2.5n 0 2.6n {vdd} 5n {vdd} 5.1n 0
+ 12.5n 0 12.6n {vdd} 15n {vdd} 15.1n 0 22.5n 0 22.6n {vdd} 25n {vdd} 25.1n 0)

* controls through kit buffers
xdrv_pre src_pre 0 0 vb vb pre_n sky130_fd_sc_hd__buf_4
xdrv_sae src_sae 0 0 vb vb sae sky130_fd_sc_hd__buf_4
xdrv_wl0 src_wl0 0 0 vrail vrail wl0 sky130_fd_sc_hd__buf_2
xdrv_wl15 src_wl15 0 0 vrail vrail wl15 sky130_fd_sc_hd__buf_2
xdrv_dle 0 0 0 vb vb dle sky130_fd_sc_hd__inv_2
xdrv_wden vb 0 0 vb vb wden sky130_fd_sc_hd__inv_2
xdrv_din 0 0 0 vb vb din sky130_fd_sc_hd__buf_2

* loads of the other 15 columns on the shared lines
cload_pre pre_n 0 60f
cload_sae sae 0 85f
cload_wl0 wl0 0 30f
cload_wl15 wl15 0 30f

* slice under test; DLE high keeps the DIN latch open, WDEN low keeps the drivers off
xdut 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15 wl0 din dout dle wden pre_n sae vdd vdda 0
+ lubsr6_column

* DOUT drives a kit inverter and about 10 fF of wire
xload dout 0 0 vb vb dout_b sky130_fd_sc_hd__inv_1
cwire_dout dout 0 10f

* rows 0 and 15 hold 1 and 0; the rest alternate
.ic v(xdut.q0)=1.0 v(xdut.qb0)=0 v(xdut.q15)=0 v(xdut.qb15)=1.0
.ic v(xdut.q1)=0 v(xdut.qb1)=1.0 v(xdut.q2)=1.0 v(xdut.qb2)=0
.ic v(xdut.q3)=0 v(xdut.qb3)=1.0 v(xdut.q4)=1.0 v(xdut.qb4)=0
.ic v(xdut.q5)=0 v(xdut.qb5)=1.0 v(xdut.q6)=1.0 v(xdut.qb6)=0
.ic v(xdut.q7)=0 v(xdut.qb7)=1.0 v(xdut.q8)=1.0 v(xdut.qb8)=0
.ic v(xdut.q9)=0 v(xdut.qb9)=1.0 v(xdut.q10)=1.0 v(xdut.qb10)=0
.ic v(xdut.q11)=0 v(xdut.qb11)=1.0 v(xdut.q12)=1.0 v(xdut.qb12)=0
.ic v(xdut.q13)=0 v(xdut.qb13)=1.0 v(xdut.q14)=1.0 v(xdut.qb14)=0

.control
save v(vdd) v(vrail) v(wl0) v(wl15) v(sae) v(dout) v(xdut.bl) v(xdut.blb)
tran 10p 30n
meas tran supply find v(vdd) at=0.5n
meas tran rail find v(vrail) at=0.5n
let vmid = supply / 2
let wmid = rail / 2

* read values near the end of each cycle
meas tran out0 find v(dout) at=9.5n
meas tran out1 find v(dout) at=19.5n
meas tran out2 find v(dout) at=29.5n
let errors = 0
if out0 < vmid
  let errors = errors + 1
end
if out1 > vmid
  let errors = errors + 1
end
if out2 < vmid
  let errors = errors + 1
end

* word line to DOUT on the two reads that toggle DOUT
meas tran twl1 when v(wl15)=wmid rise=1
meas tran tout1 when v(dout)=vmid fall=1 td=10n
meas tran twl2 when v(wl0)=wmid rise=2
meas tran tout2 when v(dout)=vmid rise=1 td=20n
let t_wl_dout = tout1 - twl1
if tout2 - twl2 > t_wl_dout
  let t_wl_dout = tout2 - twl2
end

* bitline split as the sense amplifier fires
meas tran tsae1 when v(sae)=vmid rise=2
meas tran bl1 find v(xdut.bl) at=tsae1
meas tran blb1 find v(xdut.blb) at=tsae1
let dv_sae_mv = abs(blb1 - bl1) * 1000

let t_wl_dout_ns = t_wl_dout * 1e9
echo "errors = $&errors"
echo "dv_sae_mv = $&dv_sae_mv"
if errors = 0
  echo "t_wl_dout_ns = $&t_wl_dout_ns"
end
.endc
.end
