* lubsr6 replica column

.subckt lubsr6_replica WLEN_N REPLICA_OFF PRE_N RDONE BLEED_EN VRAIL VDD VDDA VSS

* RWL from a copy of the row driver, selected in reads only
* A single inverter from WLEN_N ran ahead of the data word line once the
* slice was extracted, and SAE fired with a few millivolts of split.
* REPLICA_OFF takes the place of one predecoded select, so RWL and RBL
* stay idle in writes.
xrow VSS REPLICA_OFF WLEN_N rwl VRAIL VDD VSS lubsr6_row_driver

* RWL wire as the extracted data word line: 1.4 fF of capacitors on each WL
* in build/extracted/lubsr6_column.spice, times 16 slices
cwire_rwl rwl VSS 22.4f

* Every cell discharges RBL. QB is tied to VDDA so that Q stays low and the
* long-L pull-down stays in the path; RBL falls 16 times as fast as a data bitline.
xact0 rbl rblb rwl VDDA VSS qa0 VDDA lubsr6_bitcell
xact1 rbl rblb rwl VDDA VSS qa1 VDDA lubsr6_bitcell
xact2 rbl rblb rwl VDDA VSS qa2 VDDA lubsr6_bitcell
xact3 rbl rblb rwl VDDA VSS qa3 VDDA lubsr6_bitcell
xact4 rbl rblb rwl VDDA VSS qa4 VDDA lubsr6_bitcell
xact5 rbl rblb rwl VDDA VSS qa5 VDDA lubsr6_bitcell
xact6 rbl rblb rwl VDDA VSS qa6 VDDA lubsr6_bitcell
xact7 rbl rblb rwl VDDA VSS qa7 VDDA lubsr6_bitcell
xact8 rbl rblb rwl VDDA VSS qa8 VDDA lubsr6_bitcell
xact9 rbl rblb rwl VDDA VSS qa9 VDDA lubsr6_bitcell
xact10 rbl rblb rwl VDDA VSS qa10 VDDA lubsr6_bitcell
xact11 rbl rblb rwl VDDA VSS qa11 VDDA lubsr6_bitcell
xact12 rbl rblb rwl VDDA VSS qa12 VDDA lubsr6_bitcell
xact13 rbl rblb rwl VDDA VSS qa13 VDDA lubsr6_bitcell
xact14 rbl rblb rwl VDDA VSS qa14 VDDA lubsr6_bitcell
xact15 rbl rblb rwl VDDA VSS qa15 VDDA lubsr6_bitcell

* RBL is precharged like a data bitline and loaded by an idle write driver and sense amp
* RBL and RBLB wire as the extracted data bitline: every capacitor on bl
* (15.32 fF) and blb (15.19 fF) in build/extracted/lubsr6_column.spice
xpre rbl rblb PRE_N VDD lubsr6_precharge
xwd rbl rblb VDD VDD VSS VDD VSS lubsr6_write_driver
xsa rbl rblb VSS rdout VDD VSS lubsr6_sense_amp
cwire_rbl rbl VSS 15.3f
cwire_rblb rblb VSS 15.2f

* RDONE rises when RBL falls
xdet rbl RDONE BLEED_EN VDD VSS lubsr6_detector
.ends lubsr6_replica
