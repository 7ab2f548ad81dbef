lubsr6 write SNM butterfly, full word line, writing Q to 0

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* rail in write mode, so VRAIL is VDD
xrail vdd vss vdd vdd vss vdd vrail lubsr6_wl_rail

* selected row driver, word line load of 15 more cells and wire
xrow vss vss vss wl vrail vdd vss lubsr6_row_driver
* 15 gates of 0.42/0.15 at about 1 fF each plus 16 cell pitches of wire
cwl wl 0 18f

* write driver, latch open, DIN = 0 pulls BL low
xwd bl blb vss vdd vdd vdd vss lubsr6_write_driver

* BLB keeps its precharged level for the length of a write; a bench source
* through 1 kohm stands in for that charge, because the precharge is off
* during a write and a floating node has no DC level
vblb blb_hold 0 {vdd}
rblb blb_hold blb 1k

* cell under test
xcell bl blb wl vdd vss q qb lubsr6_bitcell

* forcing network, switched between 1 mohm and 1 Tohm by alter
vforce force 0 0
rforce_q force q 1e12
rforce_qb force qb 1e12

.control
save v(q) v(qb) v(wl) v(vdd) v(bl)
op
let npoints = floor(v(vdd) / 0.005 + 0.5) + 1
set vmax = "$&v(vdd)"
set npoints = "$&npoints"

* sweep Q, read QB
alter rforce_q r=1e-3
dc vforce 0 $vmax 0.005
if length(v(qb)) = $npoints
  wrdata wsnm_q.txt v(qb)
end

* sweep QB, read Q
alter rforce_q r=1e12
alter rforce_qb r=1e-3
dc vforce 0 $vmax 0.005
if length(v(q)) = $npoints
  wrdata wsnm_qb.txt v(q)
end
.endc
.end
