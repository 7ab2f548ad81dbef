* lubsr6 replica column

.subckt lubsr6_replica WLEN_N PRE_N RDONE VRAIL VDD VDDA VSS

* Drive RWL from WLEN_N through one inverter on VRAIL, sized as the row driver's
* last stage. It skips the row driver's first two stages, so that RDONE comes
* early enough to cover the sequencer's delay from RDONE to SAE.
XMrwl_p rwl WLEN_N VRAIL VDD sky130_fd_pr__pfet_01v8 L=0.25 W=4 nf=1 ad='4*0.29' as='4*0.29' pd='2*(4+0.29)' ps='2*(4+0.29)' nrd='0.29/4' nrs='0.29/4' sa=0 sb=0 sd=0 mult=1 m=1
XMrwl_n rwl WLEN_N VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='1*0.29' as='1*0.29' pd='2*(1+0.29)' ps='2*(1+0.29)' nrd='0.29/1' nrs='0.29/1' sa=0 sb=0 sd=0 mult=1 m=1

* RWL wire as a data word line (16 cell pitches of strapped poly)
cwire_rwl rwl VSS 10f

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
* RBL and RBLB wire as a data bitline (about 60 um of met1)
xpre rbl rblb PRE_N VDD lubsr6_precharge
xwd rbl rblb VDD VDD VSS VDD VSS lubsr6_write_driver
xsa rbl rblb VSS rdout VDD VSS lubsr6_sense_amp
cwire_rbl rbl VSS 8f
cwire_rblb rblb VSS 8f

* RDONE rises when RBL falls
xdet rbl RDONE VDD VSS lubsr6_detector
.ends lubsr6_replica
