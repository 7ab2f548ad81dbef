Sense amplifier unit testbench

* Supplies
vdd vdd 0 {vdd}
vdut vdd vdd_dut 0

* Bitline drive
* Cycles are 5 ns with SAE high from 1.5 to 4 ns of each.
* Cycles 0 to 3 alternate a 100 mV split with the high line at VDD, for the delay.
* Cycles 4 to 36 step BL - BLB from -48 mV to +48 mV by 3 mV around VDD - 0.1 V, and
* cycles 37 to 69 step it back down, for the offset and any hysteresis.
bbl bl_src 0 v = time < 20n ? {vdd} - 0.1*(floor(time/5n) - 2*floor(time/10n)) : time < 185n ? {vdd} - 0.1 - 0.048 + 0.003*floor((time - 20n)/5n) : {vdd} - 0.1 + 0.048 - 0.003*floor((time - 185n)/5n)
bblb blb_src 0 v = time < 20n ? {vdd} - 0.1 + 0.1*(floor(time/5n) - 2*floor(time/10n)) : {vdd} - 0.1
rbl bl_src bl 10k
rblb blb_src blb 10k
cbl bl 0 25f
cblb blb 0 25f

* SAE through a kit buffer
vsae sae_in 0 pulse(0 {vdd} 1.5n 0.1n 0.1n 2.4n 5n)
xbsae sae_in 0 0 vdd vdd sae sky130_fd_sc_hd__buf_4
* 15 other tails of about 4 fF each, and 25 fF of wire
csae sae 0 85f

* Device under test
xdut bl blb sae dout vdd_dut 0 lubsr6_sense_amp
* DOUT load: a kit inverter and 10 fF of wire
xload dout 0 0 vdd vdd dout_n sky130_fd_sc_hd__inv_1
cdout dout 0 10f

* Start the output latch at 0
.ic v(xdut.q)=0 v(xdut.q_n)={vdd}

.tran 10p 350n
.save v(vdd) v(sae) v(dout) v(bl) v(blb) i(vdut)

.control
run

* Delay with a 100 mV split
meas tran vdd_v find v(vdd) at=1n
let half = vdd_v/2
meas tran t_fall trig v(sae) val=$&half rise=2 targ v(dout) val=$&half fall=1
meas tran t_rise trig v(sae) val=$&half rise=3 targ v(dout) val=$&half rise=2
meas tran dout_c0 find v(dout) at=4n
meas tran dout_c1 find v(dout) at=9n
meas tran dout_c2 find v(dout) at=14n
meas tran dout_c3 find v(dout) at=19n
let errors = 0
if dout_c0 < half
  let errors = errors + 1
end
if dout_c1 > half
  let errors = errors + 1
end
if dout_c2 < half
  let errors = errors + 1
end
if dout_c3 > half
  let errors = errors + 1
end

* Static current with SAE low, settled from the operating point
meas tran i_static avg i(vdut) from=0.2n to=1.4n

* Offset from the split staircases
* Each sweep gives the split midway between its last old and first new
* decision; a sweep that does not switch exactly once is not used. The offset
* is the mean of the two sweeps and the hysteresis their difference.
let k = 0
let switches_up = 0
let switches_down = 0
let first_up = -1
let first_down = -1
let last = 0
while k < 66
  let t = 24n + k*5n
  meas tran dk find v(dout) at=$&t
  let bit = 0
  if dk > half
    let bit = 1
  end
  if k > 0
    if bit <> last
      if k < 33
        let switches_up = switches_up + 1
        let first_up = k
      end
      if k > 33
        let switches_down = switches_down + 1
        let first_down = k - 33
      end
    end
  end
  if k = 33
    if bit = 0
      let switches_up = 99
    end
  end
  let last = bit
  let k = k + 1
end
if last = 1
  let switches_down = 99
end
echo "errors = $&errors"
let x = i_static*1e9
echo "i_static_na = $&x"
if t_fall > 0
  if t_rise > 0
    let t = t_fall
    if t_rise > t
      let t = t_rise
    end
    let x = t*1e9
    echo "t_sae_dout_ns = $&x"
  end
end
if switches_up = 1
  if switches_down = 1
    let up = -48 + 3*first_up - 1.5
    let down = 48 - 3*first_down + 1.5
    let x = (up + down)/2
    echo "offset_mv = $&x"
    let x = up - down
    echo "hysteresis_mv = $&x"
  end
end
.endc
.end
