* lubsr6 replica column

.subckt lubsr6_replica WLEN_N PRE_N RDONE VRAIL VDD VDDA VSS

* replica word line from a copy of the row driver, always selected
* RWL wire as a data word line (16 cell pitches of strapped poly)
xrow VSS VSS WLEN_N rwl VRAIL VDD VSS lubsr6_row_driver
cwire_rwl rwl VSS 10f

* four cells discharge RBL; QB is tied high so Q = 0 and the long-L pull-down stays in the path
xact0 rbl rblb rwl VDDA VSS qa0 VDDA lubsr6_bitcell
xact1 rbl rblb rwl VDDA VSS qa1 VDDA lubsr6_bitcell
xact2 rbl rblb rwl VDDA VSS qa2 VDDA lubsr6_bitcell
xact3 rbl rblb rwl VDDA VSS qa3 VDDA lubsr6_bitcell

* twelve cells only load RBL; QB tied low keeps Q high and the cells quiet
xload0 rbl rblb VSS VDDA VSS ql0 VSS lubsr6_bitcell
xload1 rbl rblb VSS VDDA VSS ql1 VSS lubsr6_bitcell
xload2 rbl rblb VSS VDDA VSS ql2 VSS lubsr6_bitcell
xload3 rbl rblb VSS VDDA VSS ql3 VSS lubsr6_bitcell
xload4 rbl rblb VSS VDDA VSS ql4 VSS lubsr6_bitcell
xload5 rbl rblb VSS VDDA VSS ql5 VSS lubsr6_bitcell
xload6 rbl rblb VSS VDDA VSS ql6 VSS lubsr6_bitcell
xload7 rbl rblb VSS VDDA VSS ql7 VSS lubsr6_bitcell
xload8 rbl rblb VSS VDDA VSS ql8 VSS lubsr6_bitcell
xload9 rbl rblb VSS VDDA VSS ql9 VSS lubsr6_bitcell
xload10 rbl rblb VSS VDDA VSS ql10 VSS lubsr6_bitcell
xload11 rbl rblb VSS VDDA VSS ql11 VSS lubsr6_bitcell

* Dummy word-line load. A data row carries 16 pass gates with a channel and
* 16 that stay off (their source sits at the precharged bitline). Gates with a
* grounded channel are counted at full oxide and the off ones at about a third,
* so 16 grounded pass-gate devices stand for the 12 cells that RWL does not reach.
XMdum0 VSS rwl VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='0.42*0.29' as='0.42*0.29' pd='2*(0.42+0.29)' ps='2*(0.42+0.29)' nrd='0.29/0.42' nrs='0.29/0.42' sa=0 sb=0 sd=0 mult=1 m=1
XMdum1 VSS rwl VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='0.42*0.29' as='0.42*0.29' pd='2*(0.42+0.29)' ps='2*(0.42+0.29)' nrd='0.29/0.42' nrs='0.29/0.42' sa=0 sb=0 sd=0 mult=1 m=1
XMdum2 VSS rwl VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='0.42*0.29' as='0.42*0.29' pd='2*(0.42+0.29)' ps='2*(0.42+0.29)' nrd='0.29/0.42' nrs='0.29/0.42' sa=0 sb=0 sd=0 mult=1 m=1
XMdum3 VSS rwl VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='0.42*0.29' as='0.42*0.29' pd='2*(0.42+0.29)' ps='2*(0.42+0.29)' nrd='0.29/0.42' nrs='0.29/0.42' sa=0 sb=0 sd=0 mult=1 m=1
XMdum4 VSS rwl VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='0.42*0.29' as='0.42*0.29' pd='2*(0.42+0.29)' ps='2*(0.42+0.29)' nrd='0.29/0.42' nrs='0.29/0.42' sa=0 sb=0 sd=0 mult=1 m=1
XMdum5 VSS rwl VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='0.42*0.29' as='0.42*0.29' pd='2*(0.42+0.29)' ps='2*(0.42+0.29)' nrd='0.29/0.42' nrs='0.29/0.42' sa=0 sb=0 sd=0 mult=1 m=1
XMdum6 VSS rwl VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='0.42*0.29' as='0.42*0.29' pd='2*(0.42+0.29)' ps='2*(0.42+0.29)' nrd='0.29/0.42' nrs='0.29/0.42' sa=0 sb=0 sd=0 mult=1 m=1
XMdum7 VSS rwl VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='0.42*0.29' as='0.42*0.29' pd='2*(0.42+0.29)' ps='2*(0.42+0.29)' nrd='0.29/0.42' nrs='0.29/0.42' sa=0 sb=0 sd=0 mult=1 m=1
XMdum8 VSS rwl VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='0.42*0.29' as='0.42*0.29' pd='2*(0.42+0.29)' ps='2*(0.42+0.29)' nrd='0.29/0.42' nrs='0.29/0.42' sa=0 sb=0 sd=0 mult=1 m=1
XMdum9 VSS rwl VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='0.42*0.29' as='0.42*0.29' pd='2*(0.42+0.29)' ps='2*(0.42+0.29)' nrd='0.29/0.42' nrs='0.29/0.42' sa=0 sb=0 sd=0 mult=1 m=1
XMdum10 VSS rwl VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='0.42*0.29' as='0.42*0.29' pd='2*(0.42+0.29)' ps='2*(0.42+0.29)' nrd='0.29/0.42' nrs='0.29/0.42' sa=0 sb=0 sd=0 mult=1 m=1
XMdum11 VSS rwl VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='0.42*0.29' as='0.42*0.29' pd='2*(0.42+0.29)' ps='2*(0.42+0.29)' nrd='0.29/0.42' nrs='0.29/0.42' sa=0 sb=0 sd=0 mult=1 m=1
XMdum12 VSS rwl VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='0.42*0.29' as='0.42*0.29' pd='2*(0.42+0.29)' ps='2*(0.42+0.29)' nrd='0.29/0.42' nrs='0.29/0.42' sa=0 sb=0 sd=0 mult=1 m=1
XMdum13 VSS rwl VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='0.42*0.29' as='0.42*0.29' pd='2*(0.42+0.29)' ps='2*(0.42+0.29)' nrd='0.29/0.42' nrs='0.29/0.42' sa=0 sb=0 sd=0 mult=1 m=1
XMdum14 VSS rwl VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='0.42*0.29' as='0.42*0.29' pd='2*(0.42+0.29)' ps='2*(0.42+0.29)' nrd='0.29/0.42' nrs='0.29/0.42' sa=0 sb=0 sd=0 mult=1 m=1
XMdum15 VSS rwl VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='0.42*0.29' as='0.42*0.29' pd='2*(0.42+0.29)' ps='2*(0.42+0.29)' nrd='0.29/0.42' nrs='0.29/0.42' sa=0 sb=0 sd=0 mult=1 m=1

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
