v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=HDR_N}
C {devices/iopin.sym} -600 -370 0 0 {name=p2 lab=VDD}
C {devices/iopin.sym} -600 -340 0 0 {name=p3 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MHDR L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=lMHDR_S lab=VDD}
C {devices/lab_pin.sym} 20 30 0 1 {name=lMHDR_D lab=VDDA}
C {devices/lab_pin.sym} -20 0 0 0 {name=lMHDR_G lab=HDR_N}
C {devices/lab_pin.sym} 20 0 0 1 {name=lMHDR_B lab=VDD}
T {header, high Vt so that its off leakage stays well below the array leakage that sets the clamp level} 50 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MCLAMP L=0.3 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=lMCLAMP_S lab=VDD}
C {devices/lab_pin.sym} 320 30 0 1 {name=lMCLAMP_D lab=VDDA}
C {devices/lab_pin.sym} 280 0 0 0 {name=lMCLAMP_G lab=VDDA}
C {devices/lab_pin.sym} 320 0 0 1 {name=lMCLAMP_B lab=VDD}
T {diode clamp, wide, so that the array leakage of a few tens of pA drops 0.3 to 0.6 V across it} 350 40 0 0 0.2 0.2 {}
T {Array supply header with retention clamp} -600 -520 0 0 0.3 0.3 {}
