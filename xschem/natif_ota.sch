v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {natif_ota.sch - folded-cascode OTA, PMOS inputs} -1100 -800 0 0 0.4 0.4 {}
T {Sinks run at 1.875 uA/um and sources and cascodes at 1.25 uA/um. At 5 and 2.5 uA/um a device held 0.3 V from its rail is barely saturated, and the gain falls to 51 dB at ss_hot.} -1100 -740 0 0 0.2 0.2 {}
C {devices/ipin.sym} -1000 -600 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -1000 -580 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -980 -560 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -980 -540 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -1000 -520 0 0 {name=p5 lab=cmfb}
C {devices/ipin.sym} -1000 -500 0 0 {name=p6 lab=vbp}
C {devices/ipin.sym} -1000 -480 0 0 {name=p7 lab=vbpc}
C {devices/ipin.sym} -1000 -460 0 0 {name=p8 lab=vbnc}
C {devices/ipin.sym} -1000 -440 0 0 {name=p9 lab=vbn}
C {devices/iopin.sym} -1000 -420 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -1000 -400 0 0 {name=p11 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=MT L=1 W=288 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {tail 360 uA, 48 fingers of 6 um, for the extracted summing-node load} 60 -560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l4 lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} -200 -300 0 0 {name=M1 L=0.5 W=96 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {24 fingers 4/0.5 at 7.5 uA, gm 1.76 mS at ss_hot} -180 -360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -180 -330 0 1 {name=l5 lab=tail}
C {devices/lab_pin.sym} -220 -300 0 0 {name=l6 lab=inp}
C {devices/lab_pin.sym} -180 -270 0 1 {name=l7 lab=foldn}
C {devices/lab_pin.sym} -180 -300 0 1 {name=l8 lab=tail}

C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=M2 L=0.5 W=96 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {matches M1} 220 -360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l9 lab=tail}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l11 lab=foldp}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l12 lab=tail}

C {sky130_fd_pr/pfet_01v8.sym} -600 -500 0 0 {name=MPSN L=1 W=144 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {180 uA = tail/2, sets the slew rate} -560 -560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -580 -530 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} -620 -500 0 0 {name=l14 lab=vbp}
C {devices/lab_pin.sym} -580 -470 0 1 {name=l15 lab=topn}
C {devices/lab_pin.sym} -580 -500 0 1 {name=l16 lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 600 -500 0 0 {name=MPSP L=1 W=144 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {matches MPSN} 640 -560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -530 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l18 lab=vbp}
C {devices/lab_pin.sym} 620 -470 0 1 {name=l19 lab=topp}
C {devices/lab_pin.sym} 620 -500 0 1 {name=l20 lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} -600 -300 0 0 {name=MPCN L=0.5 W=144 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1.25 uA/um, 6 um fingers like the vbpc replica} -560 -360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -580 -330 0 1 {name=l21 lab=topn}
C {devices/lab_pin.sym} -620 -300 0 0 {name=l22 lab=vbpc}
C {devices/lab_pin.sym} -580 -270 0 1 {name=l23 lab=outn}
C {devices/lab_pin.sym} -580 -300 0 1 {name=l24 lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MPCP L=0.5 W=144 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {matches MPCN} 640 -360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l25 lab=topp}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l26 lab=vbpc}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l27 lab=outp}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l28 lab=vdd}

C {sky130_fd_pr/nfet_01v8.sym} -600 -100 0 0 {name=MNCN L=1 W=144 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {L = 1 for DC gain, 1.25 uA/um, 12 um fingers like the vbnc replica} -560 -160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -580 -130 0 1 {name=l29 lab=outn}
C {devices/lab_pin.sym} -620 -100 0 0 {name=l30 lab=vbnc}
C {devices/lab_pin.sym} -580 -70 0 1 {name=l31 lab=foldn}
C {devices/lab_pin.sym} -580 -100 0 1 {name=l32 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=MNCP L=1 W=144 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matches MNCN} 640 -160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l33 lab=outp}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l34 lab=vbnc}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l35 lab=foldp}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l36 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} -700 100 0 0 {name=MSN L=1 W=144 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {270 uA at 1.875 uA/um, 8 um fingers} -760 160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -680 70 0 1 {name=l37 lab=foldn}
C {devices/lab_pin.sym} -720 100 0 0 {name=l38 lab=vbn}
C {devices/lab_pin.sym} -680 130 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} -680 100 0 1 {name=l40 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} -450 100 0 0 {name=MCN L=1 W=48 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {90 uA, a quarter of the sink, bounds the CM loop gain} -430 160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -430 70 0 1 {name=l41 lab=foldn}
C {devices/lab_pin.sym} -470 100 0 0 {name=l42 lab=cmfb}
C {devices/lab_pin.sym} -430 130 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} -430 100 0 1 {name=l44 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 450 100 0 0 {name=MSP L=1 W=144 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matches MSN} 390 160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 470 70 0 1 {name=l45 lab=foldp}
C {devices/lab_pin.sym} 430 100 0 0 {name=l46 lab=vbn}
C {devices/lab_pin.sym} 470 130 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 470 100 0 1 {name=l48 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MCP L=1 W=48 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matches MCN} 720 160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 70 0 1 {name=l49 lab=foldp}
C {devices/lab_pin.sym} 680 100 0 0 {name=l50 lab=cmfb}
C {devices/lab_pin.sym} 720 130 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 720 100 0 1 {name=l52 lab=vss}
