lubsr6 hold SNM butterfly at the retention level of the header clamp

* supplies, header off for sleep
vdd vdd 0 {vdd}
vss vss 0 0
xhdr vdd vdd vdda lubsr6_header

* array load: four groups of 68 cells with word lines low and floating
* bitlines, half storing 0 and half 1. The low node of each cell is tied to
* VSS, where it sits in hold anyway, so the states need no nodeset. m=34
* keeps a DC sweep to seconds; sharing one mismatch draw among 34 cells only
* widens the spread of VDDA.
.subckt hold_group vdda vss
xzero bl blb vss vdda vss vss qb_zero lubsr6_bitcell m=34
xone bl blb vss vdda vss q_one vss lubsr6_bitcell m=34
.ends

* 16 data columns and the replica column, 272 cells, on the same VDDA
xgroup0 vdda vss hold_group
xgroup1 vdda vss hold_group
xgroup2 vdda vss hold_group
xgroup3 vdda vss hold_group
* 272 cells at about 3 fF each of VDDA wiring and junction
cvdda vdda 0 1p

* cell under test on a supply of its own, set to the array's VDDA after the
* operating point, because a forced node fighting the cell draws current
* that would pull the clamped VDDA away from its retention level
vcell vcell 0 0
xcell bl blb vss vcell vss q qb lubsr6_bitcell

* forcing network, switched between 1 mohm and 1 Tohm by alter
vforce force 0 0
rforce_q force q 1e12
rforce_qb force qb 1e12

.control
save v(q) v(qb) v(vdda)
op
let vdda_hold = v(vdda)
let npoints = floor(vdda_hold / 0.005) + 1
let vmax = (npoints - 1) * 0.005
set vdda_hold = "$&vdda_hold"
set vmax = "$&vmax"
set npoints = "$&npoints"
alter vcell dc = $vdda_hold

* sweep Q, read QB
alter rforce_q r=1e-3
dc vforce 0 $vmax 0.005
if length(v(qb)) = $npoints
  wrdata hsnm_q.txt v(qb)
end

* sweep QB, read Q
alter rforce_q r=1e12
alter rforce_qb r=1e-3
dc vforce 0 $vmax 0.005
if length(v(q)) = $npoints
  wrdata hsnm_qb.txt v(q)
end

echo "vdda_v = $vdda_hold"
.endc
.end
