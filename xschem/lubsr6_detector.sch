v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Replica bitline detector} 0 -160 0 0 0.5 0.5 {}
T {One stage, so RDONE is low while RBL is precharged and rises as RBL falls.} 0 -80 0 0 0.25 0.25 {}
T {The replica bitline falls 16 times as fast as a data bitline, so one wide PMOS trips within tens of} 0 -60 0 0 0.25 0.25 {}
T {picoseconds and drives RDONE directly; each further stage would add to the data split at SAE.} 0 -40 0 0 0.25 0.25 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=RBL}
C {opin.sym} -400 40 0 0 {name=p2 lab=RDONE}
C {ipin.sym} -400 80 0 0 {name=p5 lab=EN}
C {iopin.sym} -400 120 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 160 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 180 0 0 {name=MP1 L=0.35 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 150 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 180 0 0 {name=l2 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 220 210 0 1 {name=l3 sig_type=std_logic lab=RDONE}
C {lab_pin.sym} 220 180 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {wide low-Vt PMOS: trips after a small drop of RBL} 140 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 180 0 0 {name=MN1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 150 0 1 {name=l5 sig_type=std_logic lab=RDONE}
C {lab_pin.sym} 740 180 0 0 {name=l6 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 780 210 0 1 {name=l7 sig_type=std_logic lab=FOOT}
C {lab_pin.sym} 780 180 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {weak NMOS holds RDONE low between reads} 700 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 180 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 150 0 1 {name=l9 sig_type=std_logic lab=FOOT}
C {lab_pin.sym} 1300 180 0 0 {name=l10 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1340 210 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 180 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {footer, off in sleep: RBL floats to about 0.4 V there and would half open MN1} 1260 230 0 0 0.2 0.2 {}
