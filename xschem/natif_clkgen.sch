v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {natif_clkgen.sch - non-overlapping two-phase clock generator} -800 -1000 0 0 0.4 0.4 {}
T {The NOR feedback is taken at the driver outputs p1 and p2 to hold the non-overlap at the pins.} -800 -940 0 0 0.2 0.2 {}
T {Supply current at tt 71 uA on the biquad's loads and 142 uA on the cascade's, almost all of it switch-gate charge.} -800 -910 0 0 0.2 0.2 {}
C {devices/ipin.sym} -800 -860 0 0 {name=p1 lab=clk}
C {devices/opin.sym} -800 -840 0 0 {name=p2 lab=p1}
C {devices/opin.sym} -800 -820 0 0 {name=p3 lab=p1b}
C {devices/opin.sym} -800 -800 0 0 {name=p4 lab=p2}
C {devices/opin.sym} -800 -780 0 0 {name=p5 lab=p2b}
C {devices/opin.sym} -800 -760 0 0 {name=p6 lab=p1e}
C {devices/opin.sym} -800 -740 0 0 {name=p7 lab=p2e}
C {devices/iopin.sym} -800 -720 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -800 -700 0 0 {name=p9 lab=vss}

T {==== clock input ====} -480 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -500 0 0 {name=MPI0 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {clk buffer, drives two NOR inputs} -480 -590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -380 -530 0 1 {name=lMPI0s lab=vdd}
C {devices/lab_pin.sym} -420 -500 0 0 {name=lMPI0g lab=clk}
C {devices/lab_pin.sym} -380 -470 0 1 {name=lMPI0d lab=clkb}
C {devices/lab_pin.sym} -380 -500 0 1 {name=lMPI0b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -400 -350 0 0 {name=MNI0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2.5 to 1 for a centred threshold} -480 -300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -380 -380 0 1 {name=lMNI0d lab=clkb}
C {devices/lab_pin.sym} -420 -350 0 0 {name=lMNI0g lab=clk}
C {devices/lab_pin.sym} -380 -320 0 1 {name=lMNI0s lab=vss}
C {devices/lab_pin.sym} -380 -350 0 1 {name=lMNI0b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -400 400 0 0 {name=MPI1 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {second inversion for the p2 NOR} -480 310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -380 370 0 1 {name=lMPI1s lab=vdd}
C {devices/lab_pin.sym} -420 400 0 0 {name=lMPI1g lab=clkb}
C {devices/lab_pin.sym} -380 430 0 1 {name=lMPI1d lab=clkd}
C {devices/lab_pin.sym} -380 400 0 1 {name=lMPI1b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -400 550 0 0 {name=MNI1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matches MNI0} -480 600 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -380 520 0 1 {name=lMNI1d lab=clkd}
C {devices/lab_pin.sym} -420 550 0 0 {name=lMNI1g lab=clkb}
C {devices/lab_pin.sym} -380 580 0 1 {name=lMNI1s lab=vss}
C {devices/lab_pin.sym} -380 550 0 1 {name=lMNI1b lab=vss}

T {==== phase 1 ====} -80 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -620 0 0 {name=MPF1 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {NOR pull-up, series pair} -80 -710 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -650 0 1 {name=lMPF1s lab=vdd}
C {devices/lab_pin.sym} -20 -620 0 0 {name=lMPF1g lab=p2}
C {devices/lab_pin.sym} 20 -590 0 1 {name=lMPF1d lab=nor1x}
C {devices/lab_pin.sym} 20 -620 0 1 {name=lMPF1b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=MPC1 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {matches MPF1} -120 -540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -530 0 1 {name=lMPC1s lab=nor1x}
C {devices/lab_pin.sym} -20 -500 0 0 {name=lMPC1g lab=clkb}
C {devices/lab_pin.sym} 20 -470 0 1 {name=lMPC1d lab=nor1}
C {devices/lab_pin.sym} 20 -500 0 1 {name=lMPC1b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -350 0 0 {name=MNF1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {NOR pull-down, p2 input} -80 -300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -380 0 1 {name=lMNF1d lab=nor1}
C {devices/lab_pin.sym} -20 -350 0 0 {name=lMNF1g lab=p2}
C {devices/lab_pin.sym} 20 -320 0 1 {name=lMNF1s lab=vss}
C {devices/lab_pin.sym} 20 -350 0 1 {name=lMNF1b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 150 -350 0 0 {name=MNC1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {NOR pull-down, clock input} 100 -280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 170 -380 0 1 {name=lMNC1d lab=nor1}
C {devices/lab_pin.sym} 130 -350 0 0 {name=lMNC1g lab=clkb}
C {devices/lab_pin.sym} 170 -320 0 1 {name=lMNC1s lab=vss}
C {devices/lab_pin.sym} 170 -350 0 1 {name=lMNC1b lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 400 -500 0 0 {name=MPD1A L=0.45 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {delay, four stages of L 0.45 set tnov 1.10 to 2.62 ns, windows at least 45.2 ns} 320 -590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -530 0 1 {name=lMPD1As lab=vdd}
C {devices/lab_pin.sym} 380 -500 0 0 {name=lMPD1Ag lab=nor1}
C {devices/lab_pin.sym} 420 -470 0 1 {name=lMPD1Ad lab=dly1a}
C {devices/lab_pin.sym} 420 -500 0 1 {name=lMPD1Ab lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -350 0 0 {name=MND1A L=0.45 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {delay, minimum width, L as MPD1A} 320 -300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -380 0 1 {name=lMND1Ad lab=dly1a}
C {devices/lab_pin.sym} 380 -350 0 0 {name=lMND1Ag lab=nor1}
C {devices/lab_pin.sym} 420 -320 0 1 {name=lMND1As lab=vss}
C {devices/lab_pin.sym} 420 -350 0 1 {name=lMND1Ab lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 -500 0 0 {name=MPD1B L=0.45 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MPD1A} 620 -590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 -530 0 1 {name=lMPD1Bs lab=vdd}
C {devices/lab_pin.sym} 680 -500 0 0 {name=lMPD1Bg lab=dly1a}
C {devices/lab_pin.sym} 720 -470 0 1 {name=lMPD1Bd lab=dly1b}
C {devices/lab_pin.sym} 720 -500 0 1 {name=lMPD1Bb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 -350 0 0 {name=MND1B L=0.45 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MND1A} 620 -300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 -380 0 1 {name=lMND1Bd lab=dly1b}
C {devices/lab_pin.sym} 680 -350 0 0 {name=lMND1Bg lab=dly1a}
C {devices/lab_pin.sym} 720 -320 0 1 {name=lMND1Bs lab=vss}
C {devices/lab_pin.sym} 720 -350 0 1 {name=lMND1Bb lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -500 0 0 {name=MPD1C L=0.45 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MPD1A} 920 -590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -530 0 1 {name=lMPD1Cs lab=vdd}
C {devices/lab_pin.sym} 980 -500 0 0 {name=lMPD1Cg lab=dly1b}
C {devices/lab_pin.sym} 1020 -470 0 1 {name=lMPD1Cd lab=dly1c}
C {devices/lab_pin.sym} 1020 -500 0 1 {name=lMPD1Cb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -350 0 0 {name=MND1C L=0.45 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MND1A} 920 -300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -380 0 1 {name=lMND1Cd lab=dly1c}
C {devices/lab_pin.sym} 980 -350 0 0 {name=lMND1Cg lab=dly1b}
C {devices/lab_pin.sym} 1020 -320 0 1 {name=lMND1Cs lab=vss}
C {devices/lab_pin.sym} 1020 -350 0 1 {name=lMND1Cb lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -500 0 0 {name=MPD1D L=0.45 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MPD1A} 1220 -590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 -530 0 1 {name=lMPD1Ds lab=vdd}
C {devices/lab_pin.sym} 1280 -500 0 0 {name=lMPD1Dg lab=dly1c}
C {devices/lab_pin.sym} 1320 -470 0 1 {name=lMPD1Dd lab=tap1}
C {devices/lab_pin.sym} 1320 -500 0 1 {name=lMPD1Db lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -350 0 0 {name=MND1D L=0.45 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MND1A} 1220 -300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 -380 0 1 {name=lMND1Dd lab=tap1}
C {devices/lab_pin.sym} 1280 -350 0 0 {name=lMND1Dg lab=dly1c}
C {devices/lab_pin.sym} 1320 -320 0 1 {name=lMND1Ds lab=vss}
C {devices/lab_pin.sym} 1320 -350 0 1 {name=lMND1Db lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 1600 -500 0 0 {name=MPL1A L=0.35 W=1.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {weak, delays only the fall of p1, lead 0.38 to 0.86 ns} 1520 -590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 -530 0 1 {name=lMPL1As lab=vdd}
C {devices/lab_pin.sym} 1580 -500 0 0 {name=lMPL1Ag lab=tap1}
C {devices/lab_pin.sym} 1620 -470 0 1 {name=lMPL1Ad lab=lead1a}
C {devices/lab_pin.sym} 1620 -500 0 1 {name=lMPL1Ab lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -350 0 0 {name=MNL1A L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {strong, p1 rises 12 to 62 ps after p1e} 1520 -300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 -380 0 1 {name=lMNL1Ad lab=lead1a}
C {devices/lab_pin.sym} 1580 -350 0 0 {name=lMNL1Ag lab=tap1}
C {devices/lab_pin.sym} 1620 -320 0 1 {name=lMNL1As lab=vss}
C {devices/lab_pin.sym} 1620 -350 0 1 {name=lMNL1Ab lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -500 0 0 {name=MPL1B L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives predriver, TG and the p1b driver, fanout 5.4} 1820 -590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1920 -530 0 1 {name=lMPL1Bs lab=vdd}
C {devices/lab_pin.sym} 1880 -500 0 0 {name=lMPL1Bg lab=lead1a}
C {devices/lab_pin.sym} 1920 -470 0 1 {name=lMPL1Bd lab=lead1b}
C {devices/lab_pin.sym} 1920 -500 0 1 {name=lMPL1Bb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -350 0 0 {name=MNL1B L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2.7 to 1} 1820 -300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1920 -380 0 1 {name=lMNL1Bd lab=lead1b}
C {devices/lab_pin.sym} 1880 -350 0 0 {name=lMNL1Bg lab=lead1a}
C {devices/lab_pin.sym} 1920 -320 0 1 {name=lMNL1Bs lab=vss}
C {devices/lab_pin.sym} 1920 -350 0 1 {name=lMNL1Bb lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -500 0 0 {name=MPP1 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {predriver, fanout 3.8} 2120 -590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 -530 0 1 {name=lMPP1s lab=vdd}
C {devices/lab_pin.sym} 2180 -500 0 0 {name=lMPP1g lab=lead1b}
C {devices/lab_pin.sym} 2220 -470 0 1 {name=lMPP1d lab=pre1}
C {devices/lab_pin.sym} 2220 -500 0 1 {name=lMPP1b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -350 0 0 {name=MNP1 L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {predriver, fanout 3.8} 2120 -300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 -380 0 1 {name=lMNP1d lab=pre1}
C {devices/lab_pin.sym} 2180 -350 0 0 {name=lMNP1g lab=lead1b}
C {devices/lab_pin.sym} 2220 -320 0 1 {name=lMNP1s lab=vss}
C {devices/lab_pin.sym} 2220 -350 0 1 {name=lMNP1b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -500 0 0 {name=MPO1 L=0.15 W=64 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {extracted loads behind 50 ohm, rise 0.13 ns biquad, 0.34 ns cascade} 2420 -590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2520 -530 0 1 {name=lMPO1s lab=vdd}
C {devices/lab_pin.sym} 2480 -500 0 0 {name=lMPO1g lab=pre1}
C {devices/lab_pin.sym} 2520 -470 0 1 {name=lMPO1d lab=p1}
C {devices/lab_pin.sym} 2520 -500 0 1 {name=lMPO1b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -350 0 0 {name=MNO1 L=0.15 W=20 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {fall 0.12 ns biquad, 0.26 ns cascade} 2420 -300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2520 -380 0 1 {name=lMNO1d lab=p1}
C {devices/lab_pin.sym} 2480 -350 0 0 {name=lMNO1g lab=pre1}
C {devices/lab_pin.sym} 2520 -320 0 1 {name=lMNO1s lab=vss}
C {devices/lab_pin.sym} 2520 -350 0 1 {name=lMNO1b lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 1600 -150 0 0 {name=MPE1 L=0.15 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {early predriver, taps ahead of the lead stages, fanout 6.5} 1520 -240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 -180 0 1 {name=lMPE1s lab=vdd}
C {devices/lab_pin.sym} 1580 -150 0 0 {name=lMPE1g lab=tap1}
C {devices/lab_pin.sym} 1620 -120 0 1 {name=lMPE1d lab=pre1e}
C {devices/lab_pin.sym} 1620 -150 0 1 {name=lMPE1b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MNE1 L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {early predriver, 2.5 to 1} 1520 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=lMNE1d lab=pre1e}
C {devices/lab_pin.sym} 1580 0 0 0 {name=lMNE1g lab=tap1}
C {devices/lab_pin.sym} 1620 30 0 1 {name=lMNE1s lab=vss}
C {devices/lab_pin.sym} 1620 0 0 1 {name=lMNE1b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -150 0 0 {name=MPEO1 L=0.15 W=24 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {extracted loads behind 50 ohm, rise 0.11 ns biquad, 0.17 ns cascade} 1820 -240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1920 -180 0 1 {name=lMPEO1s lab=vdd}
C {devices/lab_pin.sym} 1880 -150 0 0 {name=lMPEO1g lab=pre1e}
C {devices/lab_pin.sym} 1920 -120 0 1 {name=lMPEO1d lab=p1e}
C {devices/lab_pin.sym} 1920 -150 0 1 {name=lMPEO1b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 0 0 0 {name=MNEO1 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {fall 0.09 ns biquad, 0.15 ns cascade} 1820 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1920 -30 0 1 {name=lMNEO1d lab=p1e}
C {devices/lab_pin.sym} 1880 0 0 0 {name=lMNEO1g lab=pre1e}
C {devices/lab_pin.sym} 1920 30 0 1 {name=lMNEO1s lab=vss}
C {devices/lab_pin.sym} 1920 0 0 1 {name=lMNEO1b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -150 0 0 {name=MPT1 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {always on, stands in for the predriver delay, passes the rise of tg1} 2120 -240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 -180 0 1 {name=lMPT1s lab=lead1b}
C {devices/lab_pin.sym} 2180 -150 0 0 {name=lMPT1g lab=vss}
C {devices/lab_pin.sym} 2220 -120 0 1 {name=lMPT1d lab=tg1}
C {devices/lab_pin.sym} 2220 -150 0 1 {name=lMPT1b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=MNT1 L=0.15 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {p1b to p1 skew at most 134 ps} 2120 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=lMNT1d lab=tg1}
C {devices/lab_pin.sym} 2180 0 0 0 {name=lMNT1g lab=vdd}
C {devices/lab_pin.sym} 2220 30 0 1 {name=lMNT1s lab=lead1b}
C {devices/lab_pin.sym} 2220 0 0 1 {name=lMNT1b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -150 0 0 {name=MPB1 L=0.15 W=72 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {extracted loads behind 50 ohm, rise 0.16 ns biquad, 0.34 ns cascade} 2420 -240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2520 -180 0 1 {name=lMPB1s lab=vdd}
C {devices/lab_pin.sym} 2480 -150 0 0 {name=lMPB1g lab=tg1}
C {devices/lab_pin.sym} 2520 -120 0 1 {name=lMPB1d lab=p1b}
C {devices/lab_pin.sym} 2520 -150 0 1 {name=lMPB1b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 0 0 0 {name=MNB1 L=0.15 W=24 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {fall 0.12 ns biquad, 0.25 ns cascade} 2420 50 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2520 -30 0 1 {name=lMNB1d lab=p1b}
C {devices/lab_pin.sym} 2480 0 0 0 {name=lMNB1g lab=tg1}
C {devices/lab_pin.sym} 2520 30 0 1 {name=lMNB1s lab=vss}
C {devices/lab_pin.sym} 2520 0 0 1 {name=lMNB1b lab=vss}

T {==== phase 2 ====} -80 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 280 0 0 {name=MPF2 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MPF1} -80 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 250 0 1 {name=lMPF2s lab=vdd}
C {devices/lab_pin.sym} -20 280 0 0 {name=lMPF2g lab=p1}
C {devices/lab_pin.sym} 20 310 0 1 {name=lMPF2d lab=nor2x}
C {devices/lab_pin.sym} 20 280 0 1 {name=lMPF2b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPC2 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MPC1} -120 360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 370 0 1 {name=lMPC2s lab=nor2x}
C {devices/lab_pin.sym} -20 400 0 0 {name=lMPC2g lab=clkd}
C {devices/lab_pin.sym} 20 430 0 1 {name=lMPC2d lab=nor2}
C {devices/lab_pin.sym} 20 400 0 1 {name=lMPC2b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 550 0 0 {name=MNF2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MNF1} -80 600 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 520 0 1 {name=lMNF2d lab=nor2}
C {devices/lab_pin.sym} -20 550 0 0 {name=lMNF2g lab=p1}
C {devices/lab_pin.sym} 20 580 0 1 {name=lMNF2s lab=vss}
C {devices/lab_pin.sym} 20 550 0 1 {name=lMNF2b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 150 550 0 0 {name=MNC2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MNC1} 100 620 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 170 520 0 1 {name=lMNC2d lab=nor2}
C {devices/lab_pin.sym} 130 550 0 0 {name=lMNC2g lab=clkd}
C {devices/lab_pin.sym} 170 580 0 1 {name=lMNC2s lab=vss}
C {devices/lab_pin.sym} 170 550 0 1 {name=lMNC2b lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MPD2A L=0.45 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MPD1A} 320 310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 370 0 1 {name=lMPD2As lab=vdd}
C {devices/lab_pin.sym} 380 400 0 0 {name=lMPD2Ag lab=nor2}
C {devices/lab_pin.sym} 420 430 0 1 {name=lMPD2Ad lab=dly2a}
C {devices/lab_pin.sym} 420 400 0 1 {name=lMPD2Ab lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 550 0 0 {name=MND2A L=0.45 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MND1A} 320 600 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 520 0 1 {name=lMND2Ad lab=dly2a}
C {devices/lab_pin.sym} 380 550 0 0 {name=lMND2Ag lab=nor2}
C {devices/lab_pin.sym} 420 580 0 1 {name=lMND2As lab=vss}
C {devices/lab_pin.sym} 420 550 0 1 {name=lMND2Ab lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 400 0 0 {name=MPD2B L=0.45 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MPD1A} 620 310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 370 0 1 {name=lMPD2Bs lab=vdd}
C {devices/lab_pin.sym} 680 400 0 0 {name=lMPD2Bg lab=dly2a}
C {devices/lab_pin.sym} 720 430 0 1 {name=lMPD2Bd lab=dly2b}
C {devices/lab_pin.sym} 720 400 0 1 {name=lMPD2Bb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 550 0 0 {name=MND2B L=0.45 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MND1A} 620 600 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 520 0 1 {name=lMND2Bd lab=dly2b}
C {devices/lab_pin.sym} 680 550 0 0 {name=lMND2Bg lab=dly2a}
C {devices/lab_pin.sym} 720 580 0 1 {name=lMND2Bs lab=vss}
C {devices/lab_pin.sym} 720 550 0 1 {name=lMND2Bb lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=MPD2C L=0.45 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MPD1A} 920 310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 370 0 1 {name=lMPD2Cs lab=vdd}
C {devices/lab_pin.sym} 980 400 0 0 {name=lMPD2Cg lab=dly2b}
C {devices/lab_pin.sym} 1020 430 0 1 {name=lMPD2Cd lab=dly2c}
C {devices/lab_pin.sym} 1020 400 0 1 {name=lMPD2Cb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 550 0 0 {name=MND2C L=0.45 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MND1A} 920 600 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 520 0 1 {name=lMND2Cd lab=dly2c}
C {devices/lab_pin.sym} 980 550 0 0 {name=lMND2Cg lab=dly2b}
C {devices/lab_pin.sym} 1020 580 0 1 {name=lMND2Cs lab=vss}
C {devices/lab_pin.sym} 1020 550 0 1 {name=lMND2Cb lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 400 0 0 {name=MPD2D L=0.45 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MPD1A} 1220 310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 370 0 1 {name=lMPD2Ds lab=vdd}
C {devices/lab_pin.sym} 1280 400 0 0 {name=lMPD2Dg lab=dly2c}
C {devices/lab_pin.sym} 1320 430 0 1 {name=lMPD2Dd lab=tap2}
C {devices/lab_pin.sym} 1320 400 0 1 {name=lMPD2Db lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 550 0 0 {name=MND2D L=0.45 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MND1A} 1220 600 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 520 0 1 {name=lMND2Dd lab=tap2}
C {devices/lab_pin.sym} 1280 550 0 0 {name=lMND2Dg lab=dly2c}
C {devices/lab_pin.sym} 1320 580 0 1 {name=lMND2Ds lab=vss}
C {devices/lab_pin.sym} 1320 550 0 1 {name=lMND2Db lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=MPL2A L=0.35 W=1.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MPL1A} 1520 310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 370 0 1 {name=lMPL2As lab=vdd}
C {devices/lab_pin.sym} 1580 400 0 0 {name=lMPL2Ag lab=tap2}
C {devices/lab_pin.sym} 1620 430 0 1 {name=lMPL2Ad lab=lead2a}
C {devices/lab_pin.sym} 1620 400 0 1 {name=lMPL2Ab lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 550 0 0 {name=MNL2A L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MNL1A} 1520 600 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 520 0 1 {name=lMNL2Ad lab=lead2a}
C {devices/lab_pin.sym} 1580 550 0 0 {name=lMNL2Ag lab=tap2}
C {devices/lab_pin.sym} 1620 580 0 1 {name=lMNL2As lab=vss}
C {devices/lab_pin.sym} 1620 550 0 1 {name=lMNL2Ab lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 400 0 0 {name=MPL2B L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MPL1B} 1820 310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1920 370 0 1 {name=lMPL2Bs lab=vdd}
C {devices/lab_pin.sym} 1880 400 0 0 {name=lMPL2Bg lab=lead2a}
C {devices/lab_pin.sym} 1920 430 0 1 {name=lMPL2Bd lab=lead2b}
C {devices/lab_pin.sym} 1920 400 0 1 {name=lMPL2Bb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 550 0 0 {name=MNL2B L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MNL1B} 1820 600 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1920 520 0 1 {name=lMNL2Bd lab=lead2b}
C {devices/lab_pin.sym} 1880 550 0 0 {name=lMNL2Bg lab=lead2a}
C {devices/lab_pin.sym} 1920 580 0 1 {name=lMNL2Bs lab=vss}
C {devices/lab_pin.sym} 1920 550 0 1 {name=lMNL2Bb lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 400 0 0 {name=MPP2 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MPP1} 2120 310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 370 0 1 {name=lMPP2s lab=vdd}
C {devices/lab_pin.sym} 2180 400 0 0 {name=lMPP2g lab=lead2b}
C {devices/lab_pin.sym} 2220 430 0 1 {name=lMPP2d lab=pre2}
C {devices/lab_pin.sym} 2220 400 0 1 {name=lMPP2b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 550 0 0 {name=MNP2 L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MNP1} 2120 600 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 520 0 1 {name=lMNP2d lab=pre2}
C {devices/lab_pin.sym} 2180 550 0 0 {name=lMNP2g lab=lead2b}
C {devices/lab_pin.sym} 2220 580 0 1 {name=lMNP2s lab=vss}
C {devices/lab_pin.sym} 2220 550 0 1 {name=lMNP2b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2500 400 0 0 {name=MPO2 L=0.15 W=64 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MPO1} 2420 310 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2520 370 0 1 {name=lMPO2s lab=vdd}
C {devices/lab_pin.sym} 2480 400 0 0 {name=lMPO2g lab=pre2}
C {devices/lab_pin.sym} 2520 430 0 1 {name=lMPO2d lab=p2}
C {devices/lab_pin.sym} 2520 400 0 1 {name=lMPO2b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 550 0 0 {name=MNO2 L=0.15 W=20 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MNO1} 2420 600 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2520 520 0 1 {name=lMNO2d lab=p2}
C {devices/lab_pin.sym} 2480 550 0 0 {name=lMNO2g lab=pre2}
C {devices/lab_pin.sym} 2520 580 0 1 {name=lMNO2s lab=vss}
C {devices/lab_pin.sym} 2520 550 0 1 {name=lMNO2b lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 1600 750 0 0 {name=MPE2 L=0.15 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MPE1} 1520 660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 720 0 1 {name=lMPE2s lab=vdd}
C {devices/lab_pin.sym} 1580 750 0 0 {name=lMPE2g lab=tap2}
C {devices/lab_pin.sym} 1620 780 0 1 {name=lMPE2d lab=pre2e}
C {devices/lab_pin.sym} 1620 750 0 1 {name=lMPE2b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=MNE2 L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MNE1} 1520 950 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 870 0 1 {name=lMNE2d lab=pre2e}
C {devices/lab_pin.sym} 1580 900 0 0 {name=lMNE2g lab=tap2}
C {devices/lab_pin.sym} 1620 930 0 1 {name=lMNE2s lab=vss}
C {devices/lab_pin.sym} 1620 900 0 1 {name=lMNE2b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 750 0 0 {name=MPEO2 L=0.15 W=24 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MPEO1} 1820 660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1920 720 0 1 {name=lMPEO2s lab=vdd}
C {devices/lab_pin.sym} 1880 750 0 0 {name=lMPEO2g lab=pre2e}
C {devices/lab_pin.sym} 1920 780 0 1 {name=lMPEO2d lab=p2e}
C {devices/lab_pin.sym} 1920 750 0 1 {name=lMPEO2b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 900 0 0 {name=MNEO2 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MNEO1} 1820 950 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1920 870 0 1 {name=lMNEO2d lab=p2e}
C {devices/lab_pin.sym} 1880 900 0 0 {name=lMNEO2g lab=pre2e}
C {devices/lab_pin.sym} 1920 930 0 1 {name=lMNEO2s lab=vss}
C {devices/lab_pin.sym} 1920 900 0 1 {name=lMNEO2b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 750 0 0 {name=MPT2 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MPT1} 2120 660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 720 0 1 {name=lMPT2s lab=lead2b}
C {devices/lab_pin.sym} 2180 750 0 0 {name=lMPT2g lab=vss}
C {devices/lab_pin.sym} 2220 780 0 1 {name=lMPT2d lab=tg2}
C {devices/lab_pin.sym} 2220 750 0 1 {name=lMPT2b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 900 0 0 {name=MNT2 L=0.15 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MNT1} 2120 950 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 870 0 1 {name=lMNT2d lab=tg2}
C {devices/lab_pin.sym} 2180 900 0 0 {name=lMNT2g lab=vdd}
C {devices/lab_pin.sym} 2220 930 0 1 {name=lMNT2s lab=lead2b}
C {devices/lab_pin.sym} 2220 900 0 1 {name=lMNT2b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2500 750 0 0 {name=MPB2 L=0.15 W=72 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MPB1} 2420 660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2520 720 0 1 {name=lMPB2s lab=vdd}
C {devices/lab_pin.sym} 2480 750 0 0 {name=lMPB2g lab=tg2}
C {devices/lab_pin.sym} 2520 780 0 1 {name=lMPB2d lab=p2b}
C {devices/lab_pin.sym} 2520 750 0 1 {name=lMPB2b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 900 0 0 {name=MNB2 L=0.15 W=24 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MNB1} 2420 950 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2520 870 0 1 {name=lMNB2d lab=p2b}
C {devices/lab_pin.sym} 2480 900 0 0 {name=lMNB2g lab=tg2}
C {devices/lab_pin.sym} 2520 930 0 1 {name=lMNB2s lab=vss}
C {devices/lab_pin.sym} 2520 900 0 1 {name=lMNB2b lab=vss}

