v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} -600 -370 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} -600 -340 0 0 {name=p3 lab=WL}
C {devices/iopin.sym} -600 -310 0 0 {name=p4 lab=VDDA}
C {devices/iopin.sym} -600 -280 0 0 {name=p5 lab=VSS}
C {devices/iopin.sym} -600 -250 0 0 {name=p6 lab=Q}
C {devices/iopin.sym} -600 -220 0 0 {name=p7 lab=QB}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPU1 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=lMPU1_S lab=VDDA}
C {devices/lab_pin.sym} 20 30 0 1 {name=lMPU1_D lab=Q}
C {devices/lab_pin.sym} -20 0 0 0 {name=lMPU1_G lab=QB}
C {devices/lab_pin.sym} 20 0 0 1 {name=lMPU1_B lab=VDDA}
T {pull-up, long L for leakage, weak so that writes win} 50 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MPD1 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=lMPD1_D lab=Q}
C {devices/lab_pin.sym} 320 30 0 1 {name=lMPD1_S lab=VSS}
C {devices/lab_pin.sym} 280 0 0 0 {name=lMPD1_G lab=QB}
C {devices/lab_pin.sym} 320 0 0 1 {name=lMPD1_B lab=VSS}
T {pull-down, long L for leakage, wide for read margin and mismatch} 350 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MPG1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=lMPG1_D lab=Q}
C {devices/lab_pin.sym} 620 30 0 1 {name=lMPG1_S lab=BL}
C {devices/lab_pin.sym} 580 0 0 0 {name=lMPG1_G lab=WL}
C {devices/lab_pin.sym} 620 0 0 1 {name=lMPG1_B lab=VSS}
T {pass gate, minimum L for read current} 650 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MPU2 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=lMPU2_S lab=VDDA}
C {devices/lab_pin.sym} 920 30 0 1 {name=lMPU2_D lab=QB}
C {devices/lab_pin.sym} 880 0 0 0 {name=lMPU2_G lab=Q}
C {devices/lab_pin.sym} 920 0 0 1 {name=lMPU2_B lab=VDDA}
T {pull-up, as MPU1} 950 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MPD2 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=lMPD2_D lab=QB}
C {devices/lab_pin.sym} 20 230 0 1 {name=lMPD2_S lab=VSS}
C {devices/lab_pin.sym} -20 200 0 0 {name=lMPD2_G lab=Q}
C {devices/lab_pin.sym} 20 200 0 1 {name=lMPD2_B lab=VSS}
T {pull-down, as MPD1} 50 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MPG2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 1 {name=lMPG2_D lab=QB}
C {devices/lab_pin.sym} 320 230 0 1 {name=lMPG2_S lab=BLB}
C {devices/lab_pin.sym} 280 200 0 0 {name=lMPG2_G lab=WL}
C {devices/lab_pin.sym} 320 200 0 1 {name=lMPG2_B lab=VSS}
T {pass gate, as MPG1} 350 240 0 0 0.2 0.2 {}
T {Long-L 6T bitcell, Q on the BL side} -600 -520 0 0 0.3 0.3 {}
