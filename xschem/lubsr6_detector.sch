v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Replica bitline detector} 0 -160 0 0 0.5 0.5 {}
T {Three stages, so RDONE is low while RBL is precharged and rises as RBL falls.} 0 -80 0 0 0.25 0.25 {}
T {The first stage is skewed toward the highest trip that a PMOS with L of 0.25 um allows, about 0.43 VDD} 0 -60 0 0 0.25 0.25 {}
T {at tt. RDONE should come as early as possible, because the replica bitline falls about four times faster than} 0 -40 0 0 0.25 0.25 {}
T {a data bitline and the data split keeps growing through the detector and the sequencer until SAE.} 0 -20 0 0 0.25 0.25 {}
T {A shorter PMOS L barely raises the trip because of its threshold, and it leaks in sleep.} 0 0 0 0 0.25 0.25 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=RBL}
C {opin.sym} -400 40 0 0 {name=p2 lab=RDONE}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 180 0 0 {name=MP1 L=0.25 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 210 0 1 {name=l1 sig_type=std_logic lab=TRIP_N}
C {lab_pin.sym} 180 180 0 0 {name=l2 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 220 150 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 180 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {wide PMOS lifts the trip, see note} 140 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 180 0 0 {name=MN1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 150 0 1 {name=l5 sig_type=std_logic lab=TRIP_N}
C {lab_pin.sym} 740 180 0 0 {name=l6 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 780 210 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 180 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {weak NMOS lifts the trip} 700 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 180 0 0 {name=MP2 L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 210 0 1 {name=l9 sig_type=std_logic lab=TRIP}
C {lab_pin.sym} 1300 180 0 0 {name=l10 sig_type=std_logic lab=TRIP_N}
C {lab_pin.sym} 1340 150 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1340 180 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {small: light load on TRIP_N} 1260 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 180 0 0 {name=MN2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 150 0 1 {name=l13 sig_type=std_logic lab=TRIP}
C {lab_pin.sym} 1860 180 0 0 {name=l14 sig_type=std_logic lab=TRIP_N}
C {lab_pin.sym} 1900 210 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 180 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {skewed for the falling TRIP edge} 1820 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MP3 L=0.25 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 430 0 1 {name=l17 sig_type=std_logic lab=RDONE}
C {lab_pin.sym} 180 400 0 0 {name=l18 sig_type=std_logic lab=TRIP}
C {lab_pin.sym} 220 370 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 400 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {skewed for the rising RDONE edge into about 10 fF} 140 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 400 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 370 0 1 {name=l21 sig_type=std_logic lab=RDONE}
C {lab_pin.sym} 740 400 0 0 {name=l22 sig_type=std_logic lab=TRIP}
C {lab_pin.sym} 780 430 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 400 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {holds RDONE low between reads} 700 450 0 0 0.2 0.2 {}
