Predecoder unit testbench

* Supplies
vdd vdd 0 {vdd}
vdut vdd vdd_dut 0

* Address counts from 0 to 15, one code every 5 ns
va0 a0_in 0 pulse(0 {vdd} 5n 0.1n 0.1n 4.9n 10n)
va1 a1_in 0 pulse(0 {vdd} 10n 0.1n 0.1n 9.9n 20n)
va2 a2_in 0 pulse(0 {vdd} 20n 0.1n 0.1n 19.9n 40n)
va3 a3_in 0 pulse(0 {vdd} 40n 0.1n 0.1n 39.9n 80n)
xba0 a0_in 0 0 vdd vdd a0 sky130_fd_sc_hd__buf_2
xba1 a1_in 0 0 vdd vdd a1 sky130_fd_sc_hd__buf_2
xba2 a2_in 0 0 vdd vdd a2 sky130_fd_sc_hd__buf_2
xba3 a3_in 0 0 vdd vdd a3 sky130_fd_sc_hd__buf_2

* Device under test
xdut a3 a2 a1 a0 pa_n3 pa_n2 pa_n1 pa_n0 pb_n3 pb_n2 pb_n1 pb_n0 vdd_dut 0 lubsr6_predecoder

* Loads: the 16 row drivers, WLEN_N high, and 10 fF of wire on each output
xr0 pa_n0 pb_n0 vdd wl0 vdd vdd 0 lubsr6_row_driver
xr1 pa_n1 pb_n0 vdd wl1 vdd vdd 0 lubsr6_row_driver
xr2 pa_n2 pb_n0 vdd wl2 vdd vdd 0 lubsr6_row_driver
xr3 pa_n3 pb_n0 vdd wl3 vdd vdd 0 lubsr6_row_driver
xr4 pa_n0 pb_n1 vdd wl4 vdd vdd 0 lubsr6_row_driver
xr5 pa_n1 pb_n1 vdd wl5 vdd vdd 0 lubsr6_row_driver
xr6 pa_n2 pb_n1 vdd wl6 vdd vdd 0 lubsr6_row_driver
xr7 pa_n3 pb_n1 vdd wl7 vdd vdd 0 lubsr6_row_driver
xr8 pa_n0 pb_n2 vdd wl8 vdd vdd 0 lubsr6_row_driver
xr9 pa_n1 pb_n2 vdd wl9 vdd vdd 0 lubsr6_row_driver
xr10 pa_n2 pb_n2 vdd wl10 vdd vdd 0 lubsr6_row_driver
xr11 pa_n3 pb_n2 vdd wl11 vdd vdd 0 lubsr6_row_driver
xr12 pa_n0 pb_n3 vdd wl12 vdd vdd 0 lubsr6_row_driver
xr13 pa_n1 pb_n3 vdd wl13 vdd vdd 0 lubsr6_row_driver
xr14 pa_n2 pb_n3 vdd wl14 vdd vdd 0 lubsr6_row_driver
xr15 pa_n3 pb_n3 vdd wl15 vdd vdd 0 lubsr6_row_driver
cpa0 pa_n0 0 10f
cpa1 pa_n1 0 10f
cpa2 pa_n2 0 10f
cpa3 pa_n3 0 10f
cpb0 pb_n0 0 10f
cpb1 pb_n1 0 10f
cpb2 pb_n2 0 10f
cpb3 pb_n3 0 10f

.tran 10p 80n
.save v(vdd) v(a0) v(pa_n0) v(pa_n1) v(pa_n2) v(pa_n3) v(pb_n0) v(pb_n1) v(pb_n2) v(pb_n3) i(vdut)

.control
run

meas tran vdd_v find v(vdd) at=1n
let half = vdd_v/2

* Check every code at the end of its slot
let errors = 0
let k = 0
while k < 16
  let t = 5n*k + 4.5n
  let low_a = k - 4*floor(k/4)
  let low_b = floor(k/4)
  let i = 0
  foreach node pa_n0 pa_n1 pa_n2 pa_n3 pb_n0 pb_n1 pb_n2 pb_n3
    meas tran level find v($node) at=$&t
    let want = 1
    if i < 4
      if i = low_a
        let want = 0
      end
    else
      if i - 4 = low_b
        let want = 0
      end
    end
    let got = 0
    if level > half
      let got = 1
    end
    if got <> want
      let errors = errors + 1
    end
    let i = i + 1
  end
  let k = k + 1
end
echo "errors = $&errors"

* Slowest output after each A0 edge
* For each slot, w counts the outputs still on the other side of their final
* level, and its last fall is the settling time.
let worst = 0
let k = 1
while k < 16
  meas tran t_ref when v(a0)=$&half cross=$&k
  let t_end = t_ref + 4.5n
  let w = 0*v(a0)
  foreach node pa_n0 pa_n1 pa_n2 pa_n3 pb_n0 pb_n1 pb_n2 pb_n3
    meas tran final find v($node) at=$&t_end
    let w = w + ((v($node) gt half) ne (final gt half))
  end
  meas tran t_settle when w=0.5 fall=last from=$&t_ref to=$&t_end
  if t_settle - t_ref > worst
    let worst = t_settle - t_ref
  end
  let k = k + 1
end
if worst > 0
  let x = worst*1e9
  echo "t_decode_ns = $&x"
end

* Static current at code 0, settled from the operating point
meas tran i_static avg i(vdut) from=1n to=4.9n
let x = i_static*1e9
echo "i_static_na = $&x"
.endc
.end
