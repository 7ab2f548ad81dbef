v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Address predecoder} 0 -160 0 0 0.5 0.5 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=A3}
C {ipin.sym} -400 40 0 0 {name=p2 lab=A2}
C {ipin.sym} -400 80 0 0 {name=p3 lab=A1}
C {ipin.sym} -400 120 0 0 {name=p4 lab=A0}
C {opin.sym} -400 160 0 0 {name=p5 lab=PA_N3}
C {opin.sym} -400 200 0 0 {name=p6 lab=PA_N2}
C {opin.sym} -400 240 0 0 {name=p7 lab=PA_N1}
C {opin.sym} -400 280 0 0 {name=p8 lab=PA_N0}
C {opin.sym} -400 320 0 0 {name=p9 lab=PB_N3}
C {opin.sym} -400 360 0 0 {name=p10 lab=PB_N2}
C {opin.sym} -400 400 0 0 {name=p11 lab=PB_N1}
C {opin.sym} -400 440 0 0 {name=p12 lab=PB_N0}
C {iopin.sym} -400 480 0 0 {name=p13 lab=VDD}
C {iopin.sym} -400 520 0 0 {name=p14 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 180 0 0 {name=MP1 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 210 0 1 {name=l1 sig_type=std_logic lab=A0_N}
C {lab_pin.sym} 180 180 0 0 {name=l2 sig_type=std_logic lab=A0}
C {lab_pin.sym} 220 150 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 180 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {complement for two NANDs; L 0.25 for off current} 140 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 180 0 0 {name=MN1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 150 0 1 {name=l5 sig_type=std_logic lab=A0_N}
C {lab_pin.sym} 740 180 0 0 {name=l6 sig_type=std_logic lab=A0}
C {lab_pin.sym} 780 210 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 180 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {complement for two NANDs} 700 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 180 0 0 {name=MP2 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 210 0 1 {name=l9 sig_type=std_logic lab=A1_N}
C {lab_pin.sym} 1300 180 0 0 {name=l10 sig_type=std_logic lab=A1}
C {lab_pin.sym} 1340 150 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1340 180 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {complement for two NANDs; L 0.25 for off current} 1260 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 180 0 0 {name=MN2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 150 0 1 {name=l13 sig_type=std_logic lab=A1_N}
C {lab_pin.sym} 1860 180 0 0 {name=l14 sig_type=std_logic lab=A1}
C {lab_pin.sym} 1900 210 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 180 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {complement for two NANDs} 1820 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MP3 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 430 0 1 {name=l17 sig_type=std_logic lab=A2_N}
C {lab_pin.sym} 180 400 0 0 {name=l18 sig_type=std_logic lab=A2}
C {lab_pin.sym} 220 370 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 400 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {complement for two NANDs; L 0.25 for off current} 140 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 400 0 0 {name=MN3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 370 0 1 {name=l21 sig_type=std_logic lab=A2_N}
C {lab_pin.sym} 740 400 0 0 {name=l22 sig_type=std_logic lab=A2}
C {lab_pin.sym} 780 430 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 400 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {complement for two NANDs} 700 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 400 0 0 {name=MP4 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 430 0 1 {name=l25 sig_type=std_logic lab=A3_N}
C {lab_pin.sym} 1300 400 0 0 {name=l26 sig_type=std_logic lab=A3}
C {lab_pin.sym} 1340 370 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1340 400 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {complement for two NANDs; L 0.25 for off current} 1260 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 400 0 0 {name=MN4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 370 0 1 {name=l29 sig_type=std_logic lab=A3_N}
C {lab_pin.sym} 1860 400 0 0 {name=l30 sig_type=std_logic lab=A3}
C {lab_pin.sym} 1900 430 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 400 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {complement for two NANDs} 1820 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 620 0 0 {name=MP5 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 650 0 1 {name=l33 sig_type=std_logic lab=PA_N0}
C {lab_pin.sym} 180 620 0 0 {name=l34 sig_type=std_logic lab=A1_N}
C {lab_pin.sym} 220 590 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 620 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {drives 4 NOR inputs and 10 fF; L 0.25 for off current} 140 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 620 0 0 {name=MP6 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 650 0 1 {name=l37 sig_type=std_logic lab=PA_N0}
C {lab_pin.sym} 740 620 0 0 {name=l38 sig_type=std_logic lab=A0_N}
C {lab_pin.sym} 780 590 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 620 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {drives 4 NOR inputs and 10 fF; L 0.25 for off current} 700 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 620 0 0 {name=MN5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 590 0 1 {name=l41 sig_type=std_logic lab=PA_N0}
C {lab_pin.sym} 1300 620 0 0 {name=l42 sig_type=std_logic lab=A1_N}
C {lab_pin.sym} 1340 650 0 1 {name=l43 sig_type=std_logic lab=stack_pa0}
C {lab_pin.sym} 1340 620 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {two-high stack} 1260 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 620 0 0 {name=MN6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 590 0 1 {name=l45 sig_type=std_logic lab=stack_pa0}
C {lab_pin.sym} 1860 620 0 0 {name=l46 sig_type=std_logic lab=A0_N}
C {lab_pin.sym} 1900 650 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 620 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {two-high stack} 1820 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 840 0 0 {name=MP7 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 870 0 1 {name=l49 sig_type=std_logic lab=PA_N1}
C {lab_pin.sym} 180 840 0 0 {name=l50 sig_type=std_logic lab=A1_N}
C {lab_pin.sym} 220 810 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 840 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {drives 4 NOR inputs and 10 fF; L 0.25 for off current} 140 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 840 0 0 {name=MP8 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 870 0 1 {name=l53 sig_type=std_logic lab=PA_N1}
C {lab_pin.sym} 740 840 0 0 {name=l54 sig_type=std_logic lab=A0}
C {lab_pin.sym} 780 810 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 840 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {drives 4 NOR inputs and 10 fF; L 0.25 for off current} 700 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 840 0 0 {name=MN7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 810 0 1 {name=l57 sig_type=std_logic lab=PA_N1}
C {lab_pin.sym} 1300 840 0 0 {name=l58 sig_type=std_logic lab=A1_N}
C {lab_pin.sym} 1340 870 0 1 {name=l59 sig_type=std_logic lab=stack_pa1}
C {lab_pin.sym} 1340 840 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {two-high stack} 1260 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 840 0 0 {name=MN8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 810 0 1 {name=l61 sig_type=std_logic lab=stack_pa1}
C {lab_pin.sym} 1860 840 0 0 {name=l62 sig_type=std_logic lab=A0}
C {lab_pin.sym} 1900 870 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 840 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {two-high stack} 1820 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1060 0 0 {name=MP9 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1090 0 1 {name=l65 sig_type=std_logic lab=PA_N2}
C {lab_pin.sym} 180 1060 0 0 {name=l66 sig_type=std_logic lab=A1}
C {lab_pin.sym} 220 1030 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1060 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {drives 4 NOR inputs and 10 fF; L 0.25 for off current} 140 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 1060 0 0 {name=MP10 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1090 0 1 {name=l69 sig_type=std_logic lab=PA_N2}
C {lab_pin.sym} 740 1060 0 0 {name=l70 sig_type=std_logic lab=A0_N}
C {lab_pin.sym} 780 1030 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 1060 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {drives 4 NOR inputs and 10 fF; L 0.25 for off current} 700 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1060 0 0 {name=MN9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 1030 0 1 {name=l73 sig_type=std_logic lab=PA_N2}
C {lab_pin.sym} 1300 1060 0 0 {name=l74 sig_type=std_logic lab=A1}
C {lab_pin.sym} 1340 1090 0 1 {name=l75 sig_type=std_logic lab=stack_pa2}
C {lab_pin.sym} 1340 1060 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {two-high stack} 1260 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1060 0 0 {name=MN10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1030 0 1 {name=l77 sig_type=std_logic lab=stack_pa2}
C {lab_pin.sym} 1860 1060 0 0 {name=l78 sig_type=std_logic lab=A0_N}
C {lab_pin.sym} 1900 1090 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 1060 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {two-high stack} 1820 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1280 0 0 {name=MP11 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1310 0 1 {name=l81 sig_type=std_logic lab=PA_N3}
C {lab_pin.sym} 180 1280 0 0 {name=l82 sig_type=std_logic lab=A1}
C {lab_pin.sym} 220 1250 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1280 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {drives 4 NOR inputs and 10 fF; L 0.25 for off current} 140 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 1280 0 0 {name=MP12 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1310 0 1 {name=l85 sig_type=std_logic lab=PA_N3}
C {lab_pin.sym} 740 1280 0 0 {name=l86 sig_type=std_logic lab=A0}
C {lab_pin.sym} 780 1250 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 1280 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {drives 4 NOR inputs and 10 fF; L 0.25 for off current} 700 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1280 0 0 {name=MN11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 1250 0 1 {name=l89 sig_type=std_logic lab=PA_N3}
C {lab_pin.sym} 1300 1280 0 0 {name=l90 sig_type=std_logic lab=A1}
C {lab_pin.sym} 1340 1310 0 1 {name=l91 sig_type=std_logic lab=stack_pa3}
C {lab_pin.sym} 1340 1280 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {two-high stack} 1260 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1280 0 0 {name=MN12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1250 0 1 {name=l93 sig_type=std_logic lab=stack_pa3}
C {lab_pin.sym} 1860 1280 0 0 {name=l94 sig_type=std_logic lab=A0}
C {lab_pin.sym} 1900 1310 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 1280 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {two-high stack} 1820 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1500 0 0 {name=MP13 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1530 0 1 {name=l97 sig_type=std_logic lab=PB_N0}
C {lab_pin.sym} 180 1500 0 0 {name=l98 sig_type=std_logic lab=A3_N}
C {lab_pin.sym} 220 1470 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1500 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {drives 4 NOR inputs and 10 fF; L 0.25 for off current} 140 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 1500 0 0 {name=MP14 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1530 0 1 {name=l101 sig_type=std_logic lab=PB_N0}
C {lab_pin.sym} 740 1500 0 0 {name=l102 sig_type=std_logic lab=A2_N}
C {lab_pin.sym} 780 1470 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 1500 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {drives 4 NOR inputs and 10 fF; L 0.25 for off current} 700 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1500 0 0 {name=MN13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 1470 0 1 {name=l105 sig_type=std_logic lab=PB_N0}
C {lab_pin.sym} 1300 1500 0 0 {name=l106 sig_type=std_logic lab=A3_N}
C {lab_pin.sym} 1340 1530 0 1 {name=l107 sig_type=std_logic lab=stack_pb0}
C {lab_pin.sym} 1340 1500 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {two-high stack} 1260 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1500 0 0 {name=MN14 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1470 0 1 {name=l109 sig_type=std_logic lab=stack_pb0}
C {lab_pin.sym} 1860 1500 0 0 {name=l110 sig_type=std_logic lab=A2_N}
C {lab_pin.sym} 1900 1530 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 1500 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {two-high stack} 1820 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1720 0 0 {name=MP15 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1750 0 1 {name=l113 sig_type=std_logic lab=PB_N1}
C {lab_pin.sym} 180 1720 0 0 {name=l114 sig_type=std_logic lab=A3_N}
C {lab_pin.sym} 220 1690 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1720 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {drives 4 NOR inputs and 10 fF; L 0.25 for off current} 140 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 1720 0 0 {name=MP16 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1750 0 1 {name=l117 sig_type=std_logic lab=PB_N1}
C {lab_pin.sym} 740 1720 0 0 {name=l118 sig_type=std_logic lab=A2}
C {lab_pin.sym} 780 1690 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 1720 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {drives 4 NOR inputs and 10 fF; L 0.25 for off current} 700 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1720 0 0 {name=MN15 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 1690 0 1 {name=l121 sig_type=std_logic lab=PB_N1}
C {lab_pin.sym} 1300 1720 0 0 {name=l122 sig_type=std_logic lab=A3_N}
C {lab_pin.sym} 1340 1750 0 1 {name=l123 sig_type=std_logic lab=stack_pb1}
C {lab_pin.sym} 1340 1720 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {two-high stack} 1260 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1720 0 0 {name=MN16 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1690 0 1 {name=l125 sig_type=std_logic lab=stack_pb1}
C {lab_pin.sym} 1860 1720 0 0 {name=l126 sig_type=std_logic lab=A2}
C {lab_pin.sym} 1900 1750 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 1720 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {two-high stack} 1820 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1940 0 0 {name=MP17 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1970 0 1 {name=l129 sig_type=std_logic lab=PB_N2}
C {lab_pin.sym} 180 1940 0 0 {name=l130 sig_type=std_logic lab=A3}
C {lab_pin.sym} 220 1910 0 1 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1940 0 1 {name=l132 sig_type=std_logic lab=VDD}
T {drives 4 NOR inputs and 10 fF; L 0.25 for off current} 140 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 1940 0 0 {name=MP18 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1970 0 1 {name=l133 sig_type=std_logic lab=PB_N2}
C {lab_pin.sym} 740 1940 0 0 {name=l134 sig_type=std_logic lab=A2_N}
C {lab_pin.sym} 780 1910 0 1 {name=l135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 1940 0 1 {name=l136 sig_type=std_logic lab=VDD}
T {drives 4 NOR inputs and 10 fF; L 0.25 for off current} 700 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1940 0 0 {name=MN17 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 1910 0 1 {name=l137 sig_type=std_logic lab=PB_N2}
C {lab_pin.sym} 1300 1940 0 0 {name=l138 sig_type=std_logic lab=A3}
C {lab_pin.sym} 1340 1970 0 1 {name=l139 sig_type=std_logic lab=stack_pb2}
C {lab_pin.sym} 1340 1940 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {two-high stack} 1260 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1940 0 0 {name=MN18 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 1910 0 1 {name=l141 sig_type=std_logic lab=stack_pb2}
C {lab_pin.sym} 1860 1940 0 0 {name=l142 sig_type=std_logic lab=A2_N}
C {lab_pin.sym} 1900 1970 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 1940 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {two-high stack} 1820 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2160 0 0 {name=MP19 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2190 0 1 {name=l145 sig_type=std_logic lab=PB_N3}
C {lab_pin.sym} 180 2160 0 0 {name=l146 sig_type=std_logic lab=A3}
C {lab_pin.sym} 220 2130 0 1 {name=l147 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 2160 0 1 {name=l148 sig_type=std_logic lab=VDD}
T {drives 4 NOR inputs and 10 fF; L 0.25 for off current} 140 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 2160 0 0 {name=MP20 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 2190 0 1 {name=l149 sig_type=std_logic lab=PB_N3}
C {lab_pin.sym} 740 2160 0 0 {name=l150 sig_type=std_logic lab=A2}
C {lab_pin.sym} 780 2130 0 1 {name=l151 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 2160 0 1 {name=l152 sig_type=std_logic lab=VDD}
T {drives 4 NOR inputs and 10 fF; L 0.25 for off current} 700 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 2160 0 0 {name=MN19 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 2130 0 1 {name=l153 sig_type=std_logic lab=PB_N3}
C {lab_pin.sym} 1300 2160 0 0 {name=l154 sig_type=std_logic lab=A3}
C {lab_pin.sym} 1340 2190 0 1 {name=l155 sig_type=std_logic lab=stack_pb3}
C {lab_pin.sym} 1340 2160 0 1 {name=l156 sig_type=std_logic lab=VSS}
T {two-high stack} 1260 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 2160 0 0 {name=MN20 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 2130 0 1 {name=l157 sig_type=std_logic lab=stack_pb3}
C {lab_pin.sym} 1860 2160 0 0 {name=l158 sig_type=std_logic lab=A2}
C {lab_pin.sym} 1900 2190 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 2160 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {two-high stack} 1820 2210 0 0 0.2 0.2 {}
