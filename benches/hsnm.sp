lubsr6 hold SNM butterfly at the retention level of the header clamp

* supplies, header off for sleep
vdd vdd 0 {vdd}
vss vss 0 0
xhdr vdd vdd vdda lubsr6_header

* one column of 16 cells with word lines low and floating bitlines, half
* storing 0 and half 1
.subckt hold_column vdda vss
xc0 bl blb vss vdda vss q0 qb0 lubsr6_bitcell
xc1 bl blb vss vdda vss q1 qb1 lubsr6_bitcell
xc2 bl blb vss vdda vss q2 qb2 lubsr6_bitcell
xc3 bl blb vss vdda vss q3 qb3 lubsr6_bitcell
xc4 bl blb vss vdda vss q4 qb4 lubsr6_bitcell
xc5 bl blb vss vdda vss q5 qb5 lubsr6_bitcell
xc6 bl blb vss vdda vss q6 qb6 lubsr6_bitcell
xc7 bl blb vss vdda vss q7 qb7 lubsr6_bitcell
xc8 bl blb vss vdda vss q8 qb8 lubsr6_bitcell
xc9 bl blb vss vdda vss q9 qb9 lubsr6_bitcell
xc10 bl blb vss vdda vss q10 qb10 lubsr6_bitcell
xc11 bl blb vss vdda vss q11 qb11 lubsr6_bitcell
xc12 bl blb vss vdda vss q12 qb12 lubsr6_bitcell
xc13 bl blb vss vdda vss q13 qb13 lubsr6_bitcell
xc14 bl blb vss vdda vss q14 qb14 lubsr6_bitcell
xc15 bl blb vss vdda vss q15 qb15 lubsr6_bitcell
.nodeset v(q0)=0 v(qb0)=1.2 v(q1)=1.2 v(qb1)=0 v(q2)=0 v(qb2)=1.2 v(q3)=1.2 v(qb3)=0
.nodeset v(q4)=0 v(qb4)=1.2 v(q5)=1.2 v(qb5)=0 v(q6)=0 v(qb6)=1.2 v(q7)=1.2 v(qb7)=0
.nodeset v(q8)=0 v(qb8)=1.2 v(q9)=1.2 v(qb9)=0 v(q10)=0 v(qb10)=1.2 v(q11)=1.2 v(qb11)=0
.nodeset v(q12)=0 v(qb12)=1.2 v(q13)=1.2 v(qb13)=0 v(q14)=0 v(qb14)=1.2 v(q15)=1.2 v(qb15)=0
.ends

* array of 16 data columns and the replica column on the same VDDA
xcol0 vdda vss hold_column
xcol1 vdda vss hold_column
xcol2 vdda vss hold_column
xcol3 vdda vss hold_column
xcol4 vdda vss hold_column
xcol5 vdda vss hold_column
xcol6 vdda vss hold_column
xcol7 vdda vss hold_column
xcol8 vdda vss hold_column
xcol9 vdda vss hold_column
xcol10 vdda vss hold_column
xcol11 vdda vss hold_column
xcol12 vdda vss hold_column
xcol13 vdda vss hold_column
xcol14 vdda vss hold_column
xcol15 vdda vss hold_column
xreplica vdda vss hold_column
* 272 cells at about 3 fF each of VDDA wiring and junction
cvdda vdda 0 1p

* cell under test, on the array's own VDDA. Where the forced node sits
* against the cell's other inverter, the fight current is drawn from VDDA
* through the clamp, so the lowest VDDA of each sweep is printed as vdda_v.
xcell bl_dut blb_dut vss vdda vss q qb lubsr6_bitcell
.nodeset v(q)=0 v(qb)=1.2

* Forcing ramp, switched between 1 mohm and 1 Tohm by alter. A slow
* transient ramp replaces a DC sweep, because every DC point of this deck
* costs a full operating point of the 272-cell array.
vforce force 0 pwl(0 0 200n {vdd})
rforce_q force q 1e12
rforce_qb force qb 1e12

.control
save v(q) v(qb) v(vdda)

* ramp Q, read QB
alter rforce_q r=1e-3
tran 0.5n 200n 0 1n
let vdda_low_q = minimum(v(vdda))
set vdda_low_q = "$&vdda_low_q"
if length(v(qb)) > 100
  wrdata hsnm_q.txt v(q) v(qb)
end

* ramp QB, read Q
alter rforce_q r=1e12
alter rforce_qb r=1e-3
tran 0.5n 200n 0 1n
if length(v(q)) > 100
  wrdata hsnm_qb.txt v(qb) v(q)
end
let vdda_low_qb = minimum(v(vdda))
set vdda_low_qb = "$&vdda_low_qb"

echo "vdda_v = $vdda_low_q"
echo "vdda_sweep2_v = $vdda_low_qb"
.endc
.end
