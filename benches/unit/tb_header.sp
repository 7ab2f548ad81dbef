lubsr6_header unit bench: retention level, wake and droop

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* HDR_N high for sleep, falls at 5 ns for the wake, 200 ps edge through 1 kohm
vhdr hdr_src 0 pwl(0 {vdd} 5n {vdd} 5.2n 0)
rhdr hdr_src hdr_n 1k
xhdr hdr_n vdd vdda lubsr6_header

* the full array of 272 cells as the sleep load, half storing 0 and half 1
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
* array wiring and junctions, about 1 pF in all
cvdda vdda 0 1p

* write current of a word, 16 cells flipping at about 30 uA each for 1 ns
iload vdda 0 pwl(0 0 60n 0 60.2n 0.5m 61n 0.5m 61.2n 0)

.control
save v(vdda) v(vdd)
tran 0.05n 80n

* retention level from the operating point in sleep
let vdda_sleep = v(vdda)[0]
let drop = v(vdd)[0] - vdda_sleep

* wake: VDDA within 2% of VDD after HDR_N falls
let target = 0.98 * v(vdd)[0]
meas tran t_awake when v(vdda)=target rise=1
let wake_ns = (t_awake - 5.1n) * 1e9

* droop under the write current
meas tran vdda_before avg v(vdda) from=55n to=59n
meas tran vdda_min min v(vdda) from=59n to=70n
let droop = (vdda_before - vdda_min) * 1000

echo "vdda_sleep_v = $&vdda_sleep"
echo "vdd_minus_vdda_v = $&drop"
echo "t_wake_ns = $&wake_ns"
echo "droop_mv = $&droop"
.endc
.end
