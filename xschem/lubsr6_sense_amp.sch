v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sense amplifier with output latch} 0 -160 0 0 0.5 0.5 {}
T {PMOS switches cut BL and BLB from the input pair as SAE rises, so the pair's gate charge stays off the bitlines.} 0 -80 0 0 0.25 0.25 {}
T {The tail and the resets follow SAE through two inverters, so that the switches open before the pair turns on.} 0 -60 0 0 0.25 0.25 {}
T {Once the latch has decided, the high side input is pulled back to VDD, so that it does not pull the high} 0 -40 0 0 0.25 0.25 {}
T {bitline down when the switches close again at SAE falling. The low side input meets the low bitline.} 0 -20 0 0 0.25 0.25 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=BL}
C {ipin.sym} -400 40 0 0 {name=p2 lab=BLB}
C {ipin.sym} -400 80 0 0 {name=p3 lab=SAE}
C {opin.sym} -400 120 0 0 {name=p4 lab=DOUT}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 180 0 0 {name=MPI1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 150 0 1 {name=l1 sig_type=std_logic lab=BL}
C {lab_pin.sym} 180 180 0 0 {name=l2 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 220 210 0 1 {name=l3 sig_type=std_logic lab=SBL}
C {lab_pin.sym} 220 180 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {isolation: opens at SAE; small for little channel charge} 140 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 180 0 0 {name=MPI2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 150 0 1 {name=l5 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 740 180 0 0 {name=l6 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 780 210 0 1 {name=l7 sig_type=std_logic lab=SBLB}
C {lab_pin.sym} 780 180 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {isolation: opens at SAE; small for little channel charge} 700 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 180 0 0 {name=MPR1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 150 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 180 0 0 {name=l10 sig_type=std_logic lab=SETB}
C {lab_pin.sym} 1340 210 0 1 {name=l11 sig_type=std_logic lab=SBL}
C {lab_pin.sym} 1340 180 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {restores the high side input before release; L 0.5 halves the gate charge that SETB moves} 1260 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 180 0 0 {name=MPR2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 150 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1860 180 0 0 {name=l14 sig_type=std_logic lab=RESETB}
C {lab_pin.sym} 1900 210 0 1 {name=l15 sig_type=std_logic lab=SBLB}
C {lab_pin.sym} 1900 180 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {restores the high side input before release; L 0.5 halves the gate charge that SETB moves} 1820 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MN1 L=0.25 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l17 sig_type=std_logic lab=X_L}
C {lab_pin.sym} 180 400 0 0 {name=l18 sig_type=std_logic lab=SBL}
C {lab_pin.sym} 220 430 0 1 {name=l19 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 220 400 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {input pair: 0.75 um2 each, offset sigma about 9.3 mV} 140 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 400 0 0 {name=MN2 L=0.25 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 370 0 1 {name=l21 sig_type=std_logic lab=X_R}
C {lab_pin.sym} 740 400 0 0 {name=l22 sig_type=std_logic lab=SBLB}
C {lab_pin.sym} 780 430 0 1 {name=l23 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 780 400 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {input pair: 0.75 um2 each, offset sigma about 9.3 mV} 700 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 400 0 0 {name=MN0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 370 0 1 {name=l25 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1300 400 0 0 {name=l26 sig_type=std_logic lab=SAED}
C {lab_pin.sym} 1340 430 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 400 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {tail; W 1 is within 20 ps of W 2 at ss, with the split that SAE meets} 1260 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 400 0 0 {name=MND1 L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 370 0 1 {name=l29 sig_type=std_logic lab=SAE_N}
C {lab_pin.sym} 1860 400 0 0 {name=l30 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 1900 430 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 400 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {SAE delay; L 0.25 for off current in sleep} 1820 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 620 0 0 {name=MPD1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 590 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 620 0 0 {name=l34 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 220 650 0 1 {name=l35 sig_type=std_logic lab=SAE_N}
C {lab_pin.sym} 220 620 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {SAE delay} 140 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 620 0 0 {name=MND2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 590 0 1 {name=l37 sig_type=std_logic lab=SAED}
C {lab_pin.sym} 740 620 0 0 {name=l38 sig_type=std_logic lab=SAE_N}
C {lab_pin.sym} 780 650 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 620 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {SAE delay} 700 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 620 0 0 {name=MPD2 L=0.25 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 590 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 620 0 0 {name=l42 sig_type=std_logic lab=SAE_N}
C {lab_pin.sym} 1340 650 0 1 {name=l43 sig_type=std_logic lab=SAED}
C {lab_pin.sym} 1340 620 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {SAE delay, drives tail and resets; L 0.25 for off current} 1260 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 620 0 0 {name=MN3 L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 590 0 1 {name=l45 sig_type=std_logic lab=OUT_L}
C {lab_pin.sym} 1860 620 0 0 {name=l46 sig_type=std_logic lab=OUT_R}
C {lab_pin.sym} 1900 650 0 1 {name=l47 sig_type=std_logic lab=X_L}
C {lab_pin.sym} 1900 620 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {latch NMOS; L 0.3 to hold its offset down} 1820 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 840 0 0 {name=MN4 L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 810 0 1 {name=l49 sig_type=std_logic lab=OUT_R}
C {lab_pin.sym} 180 840 0 0 {name=l50 sig_type=std_logic lab=OUT_L}
C {lab_pin.sym} 220 870 0 1 {name=l51 sig_type=std_logic lab=X_R}
C {lab_pin.sym} 220 840 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {latch NMOS; L 0.3 to hold its offset down} 140 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 840 0 0 {name=MP3 L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 810 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 840 0 0 {name=l54 sig_type=std_logic lab=OUT_R}
C {lab_pin.sym} 780 870 0 1 {name=l55 sig_type=std_logic lab=OUT_L}
C {lab_pin.sym} 780 840 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {latch PMOS; L 0.3 to hold its offset down} 700 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 840 0 0 {name=MP4 L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 810 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 840 0 0 {name=l58 sig_type=std_logic lab=OUT_L}
C {lab_pin.sym} 1340 870 0 1 {name=l59 sig_type=std_logic lab=OUT_R}
C {lab_pin.sym} 1340 840 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {latch PMOS; L 0.3 to hold its offset down} 1260 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 840 0 0 {name=MP1 L=0.15 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 810 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1860 840 0 0 {name=l62 sig_type=std_logic lab=SAED}
C {lab_pin.sym} 1900 870 0 1 {name=l63 sig_type=std_logic lab=OUT_L}
C {lab_pin.sym} 1900 840 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {output reset; on in sleep} 1820 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1060 0 0 {name=MP2 L=0.15 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1030 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 1060 0 0 {name=l66 sig_type=std_logic lab=SAED}
C {lab_pin.sym} 220 1090 0 1 {name=l67 sig_type=std_logic lab=OUT_R}
C {lab_pin.sym} 220 1060 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {output reset; on in sleep} 140 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 1060 0 0 {name=MP7 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1030 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1860 1060 0 0 {name=l78 sig_type=std_logic lab=OUT_L}
C {lab_pin.sym} 1900 1090 0 1 {name=l79 sig_type=std_logic lab=SET}
C {lab_pin.sym} 1900 1060 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {buffer: equal load on both outputs in every latch state} 1820 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1280 0 0 {name=MN5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1250 0 1 {name=l81 sig_type=std_logic lab=SET}
C {lab_pin.sym} 180 1280 0 0 {name=l82 sig_type=std_logic lab=OUT_L}
C {lab_pin.sym} 220 1310 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1280 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {buffer: equal load on both outputs in every latch state} 140 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 1280 0 0 {name=MP8 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1250 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 1280 0 0 {name=l86 sig_type=std_logic lab=OUT_R}
C {lab_pin.sym} 780 1310 0 1 {name=l87 sig_type=std_logic lab=RESET}
C {lab_pin.sym} 780 1280 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {buffer: equal load on both outputs in every latch state} 700 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1280 0 0 {name=MN6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 1250 0 1 {name=l89 sig_type=std_logic lab=RESET}
C {lab_pin.sym} 1300 1280 0 0 {name=l90 sig_type=std_logic lab=OUT_R}
C {lab_pin.sym} 1340 1310 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 1280 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {buffer: equal load on both outputs in every latch state} 1260 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 1280 0 0 {name=MPS1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1250 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1860 1280 0 0 {name=l94 sig_type=std_logic lab=SET}
C {lab_pin.sym} 1900 1310 0 1 {name=l95 sig_type=std_logic lab=SETB}
C {lab_pin.sym} 1900 1280 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {decided side for the input restore} 1820 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1500 0 0 {name=MNS1 L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1470 0 1 {name=l97 sig_type=std_logic lab=SETB}
C {lab_pin.sym} 180 1500 0 0 {name=l98 sig_type=std_logic lab=SET}
C {lab_pin.sym} 220 1530 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1500 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {decided side for the input restore; L 0.25 for off current} 140 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 1500 0 0 {name=MPS2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1470 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 1500 0 0 {name=l102 sig_type=std_logic lab=RESET}
C {lab_pin.sym} 780 1530 0 1 {name=l103 sig_type=std_logic lab=RESETB}
C {lab_pin.sym} 780 1500 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {decided side for the input restore} 700 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1500 0 0 {name=MNS2 L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 1470 0 1 {name=l105 sig_type=std_logic lab=RESETB}
C {lab_pin.sym} 1300 1500 0 0 {name=l106 sig_type=std_logic lab=RESET}
C {lab_pin.sym} 1340 1530 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 1500 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {decided side for the input restore; L 0.25 for off current} 1260 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 1500 0 0 {name=MP9 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1470 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1860 1500 0 0 {name=l110 sig_type=std_logic lab=SET}
C {lab_pin.sym} 1900 1530 0 1 {name=l111 sig_type=std_logic lab=nor_l}
C {lab_pin.sym} 1900 1500 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {NOR latch; L 0.25 for off current} 1820 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1720 0 0 {name=MP10 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1690 0 1 {name=l113 sig_type=std_logic lab=nor_l}
C {lab_pin.sym} 180 1720 0 0 {name=l114 sig_type=std_logic lab=Q}
C {lab_pin.sym} 220 1750 0 1 {name=l115 sig_type=std_logic lab=Q_N}
C {lab_pin.sym} 220 1720 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {NOR latch; L 0.25 for off current} 140 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 1720 0 0 {name=MN7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1690 0 1 {name=l117 sig_type=std_logic lab=Q_N}
C {lab_pin.sym} 740 1720 0 0 {name=l118 sig_type=std_logic lab=SET}
C {lab_pin.sym} 780 1750 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 1720 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {NOR latch} 700 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1720 0 0 {name=MN8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 1690 0 1 {name=l121 sig_type=std_logic lab=Q_N}
C {lab_pin.sym} 1300 1720 0 0 {name=l122 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1340 1750 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 1720 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {NOR latch} 1260 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 1720 0 0 {name=MP11 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1690 0 1 {name=l125 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1860 1720 0 0 {name=l126 sig_type=std_logic lab=RESET}
C {lab_pin.sym} 1900 1750 0 1 {name=l127 sig_type=std_logic lab=nor_r}
C {lab_pin.sym} 1900 1720 0 1 {name=l128 sig_type=std_logic lab=VDD}
T {NOR latch; L 0.25 for off current} 1820 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1940 0 0 {name=MP12 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1910 0 1 {name=l129 sig_type=std_logic lab=nor_r}
C {lab_pin.sym} 180 1940 0 0 {name=l130 sig_type=std_logic lab=Q_N}
C {lab_pin.sym} 220 1970 0 1 {name=l131 sig_type=std_logic lab=Q}
C {lab_pin.sym} 220 1940 0 1 {name=l132 sig_type=std_logic lab=VDD}
T {NOR latch; L 0.25 for off current} 140 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 1940 0 0 {name=MN9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1910 0 1 {name=l133 sig_type=std_logic lab=Q}
C {lab_pin.sym} 740 1940 0 0 {name=l134 sig_type=std_logic lab=RESET}
C {lab_pin.sym} 780 1970 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 1940 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {NOR latch} 700 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1940 0 0 {name=MN10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 1910 0 1 {name=l137 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1300 1940 0 0 {name=l138 sig_type=std_logic lab=Q_N}
C {lab_pin.sym} 1340 1970 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 1940 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {NOR latch} 1260 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 1940 0 0 {name=MP13 L=0.25 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1910 0 1 {name=l141 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1860 1940 0 0 {name=l142 sig_type=std_logic lab=Q_N}
C {lab_pin.sym} 1900 1970 0 1 {name=l143 sig_type=std_logic lab=DOUT}
C {lab_pin.sym} 1900 1940 0 1 {name=l144 sig_type=std_logic lab=VDD}
T {output buffer into inv_1 and 10 fF} 1820 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2160 0 0 {name=MN11 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2130 0 1 {name=l145 sig_type=std_logic lab=DOUT}
C {lab_pin.sym} 180 2160 0 0 {name=l146 sig_type=std_logic lab=Q_N}
C {lab_pin.sym} 220 2190 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 2160 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {output buffer into inv_1 and 10 fF} 140 2210 0 0 0.2 0.2 {}
