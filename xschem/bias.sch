v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=IREF}
C {ipin.sym} -400 30 0 0 {name=p1 lab=EN}
C {opin.sym} -400 60 0 0 {name=p2 lab=VCASC}
C {opin.sym} -400 90 0 0 {name=p3 lab=VTAIL}
C {opin.sym} -400 120 0 0 {name=p4 lab=VOSCG}
C {iopin.sym} -400 150 0 0 {name=p5 lab=VDDD}
C {iopin.sym} -400 180 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MENBP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=EN}
C {lab_pin.sym} 220 30 0 0 {name=l2 lab=ENB}
C {lab_pin.sym} 220 -30 0 0 {name=l3 lab=VDDD}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=VDDD}
T {enable inverter} 140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MENBN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l5 lab=EN}
C {lab_pin.sym} 620 -30 0 0 {name=l6 lab=ENB}
C {lab_pin.sym} 620 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=VSS}
T {enable inverter} 540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MENP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l9 lab=ENB}
C {lab_pin.sym} 1020 30 0 0 {name=l10 lab=ENI}
C {lab_pin.sym} 1020 -30 0 0 {name=l11 lab=VDDD}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=VDDD}
T {replica gate at VDDD like the array} 940 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MENN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=l13 lab=ENB}
C {lab_pin.sym} 1420 -30 0 0 {name=l14 lab=ENI}
C {lab_pin.sym} 1420 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1420 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MREFSWN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l17 lab=ENI}
C {lab_pin.sym} 1820 -30 0 0 {name=l18 lab=IREF}
C {lab_pin.sym} 1820 30 0 0 {name=l19 lab=NREF}
C {lab_pin.sym} 1820 0 0 0 {name=l20 lab=VSS}
T {diode link, carries no DC} 1740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=MREFSWP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 0 0 0 {name=l21 lab=ENB}
C {lab_pin.sym} 2220 30 0 0 {name=l22 lab=NREF}
C {lab_pin.sym} 2220 -30 0 0 {name=l23 lab=IREF}
C {lab_pin.sym} 2220 0 0 0 {name=l24 lab=VDDD}
T {opens the diode in power-down, so the pin draws nothing} 2140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 250 0 0 {name=MREF L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 250 0 0 {name=l25 lab=NREF}
C {lab_pin.sym} 220 220 0 0 {name=l26 lab=IREF}
C {lab_pin.sym} 220 280 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 220 250 0 0 {name=l28 lab=VSS}
T {100 uA diode, low Vgs for the source's compliance} 140 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=MREFCL L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 250 0 0 {name=l29 lab=ENB}
C {lab_pin.sym} 620 220 0 0 {name=l30 lab=NREF}
C {lab_pin.sym} 620 280 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 620 250 0 0 {name=l32 lab=VSS}
T {clamp} 540 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 250 0 0 {name=MOSCM L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 250 0 0 {name=l33 lab=NREF}
C {lab_pin.sym} 1020 220 0 0 {name=l34 lab=NOSCP}
C {lab_pin.sym} 1020 280 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 1020 250 0 0 {name=l36 lab=VSS}
T {1:1 mirror, 100 uA} 940 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 250 0 0 {name=MOSCPD L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 250 0 0 {name=l37 lab=NOSCP}
C {lab_pin.sym} 1420 280 0 0 {name=l38 lab=NOSCP}
C {lab_pin.sym} 1420 220 0 0 {name=l39 lab=VDDD}
C {lab_pin.sym} 1420 250 0 0 {name=l40 lab=VDDD}
T {PMOS diode} 1340 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 250 0 0 {name=MCASM L=1 W=120 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 250 0 0 {name=l41 lab=NOSCP}
C {lab_pin.sym} 1820 280 0 0 {name=l42 lab=VCASC}
C {lab_pin.sym} 1820 220 0 0 {name=l43 lab=VDDD}
C {lab_pin.sym} 1820 250 0 0 {name=l44 lab=VDDD}
T {15:1, about 0.8 mA into the cascode replica, so VCASC recovers from the drains' even-mode kicks within a few ns and charges its bypass in about 20 ns} 1740 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 250 0 0 {name=MOSCOFF L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 250 0 0 {name=l45 lab=EN}
C {lab_pin.sym} 2220 280 0 0 {name=l46 lab=NOSCP}
C {lab_pin.sym} 2220 220 0 0 {name=l47 lab=VDDD}
C {lab_pin.sym} 2220 250 0 0 {name=l48 lab=VDDD}
T {opens the branch in power-down} 2140 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 500 0 0 {name=MOSCDH L=0.5 W=36 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 180 500 0 0 {name=l49 lab=VOSCG}
C {lab_pin.sym} 220 470 0 0 {name=l50 lab=VOSCG}
C {lab_pin.sym} 220 530 0 0 {name=l51 lab=nrs}
C {lab_pin.sym} 220 500 0 0 {name=l52 lab=nrs}
T {replica of one oscillator device at full-tail density, body on its source like the pair; 4 fingers of the first replica, so its 1/gm and its start current recharge VOSCG soon after EN (runs/wake_settling.md)} 140 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 500 0 0 {name=MOSCCL L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 580 500 0 0 {name=l53 lab=ENB}
C {lab_pin.sym} 620 470 0 0 {name=l54 lab=VOSCG}
C {lab_pin.sym} 620 530 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 620 500 0 0 {name=l56 lab=VSS}
T {clamp, thick: VOSCG rides to 2.4 V with the gates when EN falls} 540 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=MRSW L=0.15 W=0.63 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 500 0 0 {name=l57 lab=ENI}
C {lab_pin.sym} 1020 470 0 0 {name=l58 lab=NRX}
C {lab_pin.sym} 1020 530 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1020 500 0 0 {name=l60 lab=VSS}
T {one eighth of a switch unit} 940 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 500 0 0 {name=MRCAS L=0.5 W=2.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1380 500 0 0 {name=l61 lab=VCASC}
C {lab_pin.sym} 1420 470 0 0 {name=l62 lab=NRD}
C {lab_pin.sym} 1420 530 0 0 {name=l63 lab=NRX}
C {lab_pin.sym} 1420 500 0 0 {name=l64 lab=VSS}
T {one eighth of a cascode unit} 1340 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 500 0 0 {name=MRPD L=0.5 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 500 0 0 {name=l65 lab=NRD}
C {lab_pin.sym} 1820 530 0 0 {name=l66 lab=NRD}
C {lab_pin.sym} 1820 470 0 0 {name=l67 lab=VDDD}
C {lab_pin.sym} 1820 500 0 0 {name=l68 lab=VDDD}
T {wide, so the replica drain sits near 1 V} 1740 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 500 0 0 {name=MRPM L=0.5 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 500 0 0 {name=l69 lab=NRD}
C {lab_pin.sym} 2220 530 0 0 {name=l70 lab=VTAIL}
C {lab_pin.sym} 2220 470 0 0 {name=l71 lab=VDDD}
C {lab_pin.sym} 2220 500 0 0 {name=l72 lab=VDDD}
T {1:1} 2140 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 750 0 0 {name=MROFF L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 750 0 0 {name=l73 lab=EN}
C {lab_pin.sym} 220 780 0 0 {name=l74 lab=NRD}
C {lab_pin.sym} 220 720 0 0 {name=l75 lab=VDDD}
C {lab_pin.sym} 220 750 0 0 {name=l76 lab=VDDD}
T {opens the branch in power-down} 140 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 750 0 0 {name=MTAILD L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 580 750 0 0 {name=l77 lab=VTAIL}
C {lab_pin.sym} 620 720 0 0 {name=l78 lab=VTAIL}
C {lab_pin.sym} 620 780 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 620 750 0 0 {name=l80 lab=VSS}
T {thick like the tail units, sets their current ratio} 540 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 750 0 0 {name=MTAILCL L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 750 0 0 {name=l81 lab=ENB}
C {lab_pin.sym} 1020 720 0 0 {name=l82 lab=VTAIL}
C {lab_pin.sym} 1020 780 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1020 750 0 0 {name=l84 lab=VSS}
T {clamp} 940 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 750 0 0 {name=MCASD L=0.5 W=40 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1380 750 0 0 {name=l85 lab=VCASC}
C {lab_pin.sym} 1420 780 0 0 {name=l86 lab=ncas}
C {lab_pin.sym} 1420 720 0 0 {name=l87 lab=VCASC}
C {lab_pin.sym} 1420 750 0 0 {name=l88 lab=VSS}
T {thick diode: VCASC sits one thick Vgs above ncas, so an off unit's thin drain stays near 1 V} 1340 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 750 0 0 {name=MCASCL L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 750 0 0 {name=l89 lab=ENB}
C {lab_pin.sym} 1820 720 0 0 {name=l90 lab=VCASC}
C {lab_pin.sym} 1820 780 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1820 750 0 0 {name=l92 lab=VSS}
T {clamp, thick like the switch above} 1740 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 750 0 0 {name=CCAS1 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 720 0 0 {name=l93 lab=VCASC}
C {lab_pin.sym} 2200 780 0 0 {name=l94 lab=VSS}
T {bypass, 10x the cascodes' Cgd} 2140 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1000 0 0 {name=CCAS2 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 970 0 0 {name=l95 lab=VCASC}
C {lab_pin.sym} 200 1030 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1000 0 0 {name=CNOSC model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 970 0 0 {name=l97 lab=NOSCP}
C {lab_pin.sym} 600 1030 0 0 {name=l98 lab=VDDD}
T {holds the mirror gate to VDDD against the kick when EN rises} 540 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1000 0 0 {name=COSC model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 970 0 0 {name=l99 lab=VOSCG}
C {lab_pin.sym} 1000 1030 0 0 {name=l100 lab=VSS}
T {filters the gates' even mode through the gate resistors} 940 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1000 0 0 {name=MORPM L=0.5 W=160 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1000 0 0 {name=l201 lab=NRD}
C {lab_pin.sym} 1420 1030 0 0 {name=l202 lab=VOSCG}
C {lab_pin.sym} 1420 970 0 0 {name=l203 lab=VDDD}
C {lab_pin.sym} 1420 1000 0 0 {name=l204 lab=VDDD}
T {4:1 of the replica unit current, so VOSCG follows the tail over corners and charges the coupling MIMs and gates quickly after EN} 1340 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1000 0 0 {name=MROSC L=0.9 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1000 0 0 {name=l205 lab=ENI}
C {lab_pin.sym} 1820 970 0 0 {name=l206 lab=nrs}
C {lab_pin.sym} 1820 1030 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} 1820 1000 0 0 {name=l211 lab=VSS}
T {triode nfet, four of the first lift device in parallel for four times its current at the same drop: lifts the replica source to where the tail node must sit. Its resistance rises where the replica current falls (ss, hot), so the lift holds over corners} 1740 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 1000 0 0 {name=RCAS W=0.69 L=0.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 970 0 0 {name=l208 lab=ncas}
C {lab_pin.sym} 2200 1030 0 0 {name=l209 lab=VSS}
C {lab_pin.sym} 2180 1000 0 0 {name=l210 lab=VSS}
T {about 1 V at 500 uA under the cascode replica} 2140 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1250 0 0 {name=CVTAIL model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1220 0 0 {name=l212 lab=VTAIL}
C {lab_pin.sym} 200 1280 0 0 {name=l213 lab=VSS}
T {holds VTAIL against the tail units' gate kicks when they switch, and still lets it start in about 20 ns} 140 1300 0 0 0.2 0.2 {}
