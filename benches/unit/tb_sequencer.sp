Sequencer unit testbench, synthesised netlist

* Supplies
* The sequencer's supply goes through a zero-volt source so that its current
* is measured alone; the input buffers run from the bench supply.
vdd vdd 0 {vdd}
vdut vdd vdd_dut 0
vbench vbench 0 {vdd}

* Stimulus, 40 MHz clock with 100 ps edges
* Reset is released at 5 ns with SLEEP low, so READY rises on the edge at 85 ns.
* Write to 0101 on the edge at 110 ns, read 1010 at 135 ns, idle at 160 ns,
* sleep taken at 185 ns, then the clock stops low.
vclk clk_in 0 pwl(0n 0 10n 0 10.1n {vdd} 22.5n {vdd} 22.6n 0 35n 0 35.1n {vdd} 47.5n {vdd} 47.6n 0
+ 60n 0 60.1n {vdd} 72.5n {vdd} 72.6n 0 85n 0 85.1n {vdd} 97.5n {vdd} 97.6n 0 110n 0 110.1n {vdd}
+ 122.5n {vdd} 122.6n 0 135n 0 135.1n {vdd} 147.5n {vdd} 147.6n 0 160n 0 160.1n {vdd} 172.5n {vdd}
+ 172.6n 0 185n 0 185.1n {vdd} 197.5n {vdd} 197.6n 0)
vreset reset_in 0 pwl(0n 0 5n 0 5.1n {vdd})
vsleep sleep_in 0 pwl(0n 0 161n 0 161.1n {vdd})
ven en_in 0 pwl(0n 0 86n 0 86.1n {vdd} 136n {vdd} 136.1n 0)
vwe we_in 0 pwl(0n 0 86n 0 86.1n {vdd} 111n {vdd} 111.1n 0)
vaddr3 addr3_in 0 pwl(0n 0 111n 0 111.1n {vdd})
vaddr2 addr2_in 0 pwl(0n 0 86n 0 86.1n {vdd} 111n {vdd} 111.1n 0)
vaddr1 addr1_in 0 pwl(0n 0 111n 0 111.1n {vdd})
vaddr0 addr0_in 0 pwl(0n 0 86n 0 86.1n {vdd} 111n {vdd} 111.1n 0)

* Replica detector stand-in
* RDONE rises 3 ns after the word line opens, in the write as in the read,
* and falls after precharge is back on.
vrdone rdone_in 0 pwl(0n 0 113n 0 113.1n {vdd} 127n {vdd} 127.1n 0 138n 0 138.1n {vdd} 150n {vdd} 150.1n 0)

* Inputs through kit buffers
xbclk clk_in 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
xbreset reset_in 0 0 vbench vbench reset_n sky130_fd_sc_hd__buf_2
xbsleep sleep_in 0 0 vbench vbench sleep sky130_fd_sc_hd__buf_2
xben en_in 0 0 vbench vbench en sky130_fd_sc_hd__buf_2
xbwe we_in 0 0 vbench vbench we sky130_fd_sc_hd__buf_2
xbaddr3 addr3_in 0 0 vbench vbench addr3 sky130_fd_sc_hd__buf_2
xbaddr2 addr2_in 0 0 vbench vbench addr2 sky130_fd_sc_hd__buf_2
xbaddr1 addr1_in 0 0 vbench vbench addr1 sky130_fd_sc_hd__buf_2
xbaddr0 addr0_in 0 0 vbench vbench addr0 sky130_fd_sc_hd__buf_2
xbrdone rdone_in 0 0 vbench vbench rdone sky130_fd_sc_hd__buf_2

* Device under test
xdut clk reset_n sleep en we addr3 addr2 addr1 addr0 rdone a3 a2 a1 a0 wlen_n wmode wden dle pre_n
+ sae hdr_n bleed_en ready replica_off vdd_dut 0 lubsr6_sequencer

* Output loads
* 17 row-driver NOR inputs at about 2 fF each plus wire
cwlen wlen_n 0 60f
* 17 precharge cells of three PMOS gates each plus wire
cpre pre_n 0 100f
* 16 sense amps
csae sae 0 60f
* 16 DIN latches
cdle dle 0 40f
* 16 write drivers
cwden wden 0 50f
* predecoder inputs
ca3 a3 0 10f
ca2 a2 0 10f
ca1 a1 0 10f
ca0 a0 0 10f
* VRAIL switch gates in the underdrive rail, estimated
cwmode wmode 0 20f
* header PMOS gate, about 20 um wide, plus wire
chdr hdr_n 0 40f
* bleed leg gate, estimated
cbleed bleed_en 0 5f
* bench input
cready ready 0 5f
* replica row driver input plus wire
creplica_off replica_off 0 8f

.tran 10p 300n
.save v(vdd) v(clk) v(reset_n) v(rdone) v(wlen_n) v(pre_n) v(sae) v(dle) v(wden) v(wmode) v(a3)
+ v(hdr_n) v(bleed_en) v(ready) i(vdut)

.control
run

meas tran vdd_v find v(vdd) at=1n
let half = vdd_v/2
let missing = 1

* Wake from reset
let t_ready = missing
meas tran t_ready trig v(clk) val=$&half rise=4 targ v(ready) val=$&half rise=1

* Rising edge to word line, write at 110 ns and read at 135 ns
let t_clk_wlen_write = missing
let t_clk_wlen_read = missing
meas tran t_clk_wlen_write trig v(clk) val=$&half rise=5 targ v(wlen_n) val=$&half fall=1
meas tran t_clk_wlen_read trig v(clk) val=$&half rise=6 targ v(wlen_n) val=$&half fall=2

* Read ended by RDONE
let t_rdone_sae = missing
let t_rdone_wlen = missing
meas tran t_rdone_sae trig v(rdone) val=$&half rise=2 targ v(sae) val=$&half rise=1
meas tran t_rdone_wlen trig v(rdone) val=$&half rise=2 targ v(wlen_n) val=$&half rise=2
let t_clk_sae_off = missing
meas tran t_clk_sae_off trig v(clk) val=$&half fall=6 targ v(sae) val=$&half fall=1

* RDONE during the write must leave the word line and SAE alone
meas tran sae_write_max max v(sae) from=110n to=122n
let t_write_wlen_close = missing
meas tran t_write_wlen_close trig v(clk) val=$&half fall=5 targ v(wlen_n) val=$&half rise=1

* Order at the end of the write
let t_wlen_rise = missing
let t_wden_fall = missing
let t_pre_fall = missing
let t_dle_rise = missing
let t_a3_rise = missing
meas tran t_wlen_rise when v(wlen_n)=$&half rise=1 td=115n
meas tran t_wden_fall when v(wden)=$&half fall=1 td=115n
meas tran t_pre_fall when v(pre_n)=$&half fall=1 td=115n
meas tran t_dle_rise when v(dle)=$&half rise=1 td=115n
meas tran t_a3_rise when v(a3)=$&half rise=1 td=115n

* Idle cycle and sleep
meas tran wlen_idle_min min v(wlen_n) from=158n to=185n
meas tran hdr_n_sleep find v(hdr_n) at=250n
meas tran pre_n_sleep find v(pre_n) at=250n
meas tran ready_sleep find v(ready) at=250n
meas tran bleed_en_sleep find v(bleed_en) at=250n
meas tran wlen_n_sleep find v(wlen_n) at=250n
meas tran i_sleep_early find i(vdut) at=200n
meas tran i_sleep_mid find i(vdut) at=250n
meas tran i_sleep_late find i(vdut) at=299n
let i_sleep = missing
meas tran i_sleep avg i(vdut) from=250n to=300n

* Report
let ns = 1e9
if t_clk_wlen_write < missing
  let value = t_clk_wlen_write*ns
  echo "t_clk_wlen_write_ns = $&value"
end
if t_clk_wlen_read < missing
  let value = t_clk_wlen_read*ns
  echo "t_clk_wlen_ns = $&value"
end
if t_rdone_sae < missing
  let value = t_rdone_sae*ns
  echo "t_rdone_sae_ns = $&value"
end
if t_rdone_wlen < missing
  let value = t_rdone_wlen*ns
  echo "t_rdone_wlen_ns = $&value"
end
if t_wlen_rise < missing
  if t_wden_fall < missing
    let value = (t_wden_fall - t_wlen_rise)*ns
    echo "gap_wlen_wden_ns = $&value"
  end
end
if t_wden_fall < missing
  if t_pre_fall < missing
    let value = (t_pre_fall - t_wden_fall)*ns
    echo "gap_wden_pre_ns = $&value"
  end
end
if t_pre_fall < missing
  if t_dle_rise < missing
    let value = (t_dle_rise - t_pre_fall)*ns
    echo "gap_pre_dle_ns = $&value"
  end
  if t_a3_rise < missing
    let value = (t_a3_rise - t_pre_fall)*ns
    echo "gap_pre_latch_ns = $&value"
  end
end
if t_write_wlen_close < missing
  let value = t_write_wlen_close*ns
  echo "t_clk_fall_wlen_write_ns = $&value"
end
if t_ready < missing
  let value = t_ready*ns
  echo "t_edge4_ready_ns = $&value"
end
if t_clk_sae_off < missing
  let value = t_clk_sae_off*ns
  echo "t_clk_fall_sae_ns = $&value"
end
echo "sae_write_max_v = $&sae_write_max"
echo "wlen_idle_min_v = $&wlen_idle_min"
echo "hdr_n_sleep_v = $&hdr_n_sleep"
echo "pre_n_sleep_v = $&pre_n_sleep"
echo "wlen_n_sleep_v = $&wlen_n_sleep"
echo "ready_sleep_v = $&ready_sleep"
echo "bleed_en_sleep_v = $&bleed_en_sleep"
if i_sleep < missing
  let value = i_sleep*1e9
  echo "i_sleep_na = $&value"
end
.endc

.end
