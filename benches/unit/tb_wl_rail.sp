lubsr6_wl_rail unit bench: level, bleed, wake, word-line load and VRAIL switching

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* controls with 200 ps edges through 1 kohm
* sleep until 10 ns, then bleed on; one read word line at 700 ns; write mode 800 to 850 ns
vbleed bleed_src 0 pwl(0 0 10n 0 10.2n {vdd})
rbleed bleed_src bleed_en 1k
vwlen wlen_src 0 pwl(0 {vdd} 700n {vdd} 700.2n 0 710n 0 710.2n {vdd})
rwlen wlen_src wlen_n 1k
vwmode wmode_src 0 pwl(0 0 800n 0 800.2n {vdd} 850n {vdd} 850.2n 0)
rwmode wmode_src wmode 1k

* rail at the mid code (TRIM 2'b10)
xrail vdd vss bleed_en vdd vss wmode vrail lubsr6_wl_rail

* one selected row driver with a 33 fF word line (16 pass gates and wire)
xrow vss vss wlen_n wl vrail vdd vss lubsr6_row_driver
cwl wl 0 33f
* VRAIL wire past 17 row drivers, about 2 fF per row pitch
cvrail vrail 0 35f

.control
save v(xrail.vwl) v(vrail) v(wl) v(vdd) i(vdd)
tran 0.1n 900n 0 1n

* settled level, bleed current
meas tran vwl_level avg v(xrail.vwl) from=550n to=650n
meas tran vdd_level avg v(vdd) from=550n to=650n
meas tran idd avg i(vdd) from=550n to=650n
let drop = vdd_level - vwl_level
let bleed = -idd * 1e6

* wake: from BLEED_EN rising to VWL within 20 mV of its level
let wake_target = vwl_level + 0.02
meas tran t_settle when v(xrail.vwl)=wake_target fall=last
let wake_ns = (t_settle - 10.1n) * 1e9

* word-line charge and VRAIL return from VDD
meas tran vwl_min_read min v(xrail.vwl) from=700n to=790n
meas tran vwl_max_return max v(xrail.vwl) from=849n to=900n
meas tran vwl_before avg v(xrail.vwl) from=690n to=699n
let dip_read = (vwl_before - vwl_min_read) * 1000
let bump_return = (vwl_max_return - vwl_before) * 1000

echo "vwl_v = $&vwl_level"
echo "vdd_minus_vwl_v = $&drop"
echo "i_bleed_ua = $&bleed"
echo "t_wake_settle_ns = $&wake_ns"
echo "dv_wl_charge_mv = $&dip_read"
echo "dv_vrail_return_mv = $&bump_return"
.endc
.end
