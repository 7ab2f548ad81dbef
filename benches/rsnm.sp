lubsr6 read SNM butterfly, word line from the underdrive rail at the mid code

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* underdrive rail at the mid code (TRIM 2'b10), read mode, bleed on
xrail vdd vss vdd vdd vss vss vrail lubsr6_wl_rail

* selected row driver on VRAIL, word line load of 15 more cells and wire
xrow vss vss vss wl vrail vdd vss lubsr6_row_driver
* 15 gates of 0.42/0.15 at about 1 fF each plus 16 cell pitches of wire
cwl wl 0 18f

* cell under test, both bitlines held at VDD
xcell vdd vdd wl vdd vss q qb lubsr6_bitcell

* forcing network, switched between 1 mohm and 1 Tohm by alter
vforce force 0 0
rforce_q force q 1e12
rforce_qb force qb 1e12

.control
save v(q) v(qb) v(wl) v(vdd)
op
let vwl = v(wl)
let npoints = floor(v(vdd) / 0.005 + 0.5) + 1
set vmax = "$&v(vdd)"
set npoints = "$&npoints"
set vwl = "$&vwl"

* sweep Q, read QB
alter rforce_q r=1e-3
dc vforce 0 $vmax 0.005
if length(v(qb)) = $npoints
  wrdata rsnm_q.txt v(qb)
end

* sweep QB, read Q
alter rforce_q r=1e12
alter rforce_qb r=1e-3
dc vforce 0 $vmax 0.005
if length(v(q)) = $npoints
  wrdata rsnm_qb.txt v(q)
end

echo "vwl_v = $vwl"
.endc
.end
