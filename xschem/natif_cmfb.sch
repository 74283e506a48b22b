v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {natif_cmfb.sch - switched-capacitor common-mode feedback} -600 -700 0 0 0.4 0.4 {}
T {Top plates face cmfb and vbref, so the bottom-plate parasitic loads the outputs and vocm.} -600 -640 0 0 0.2 0.2 {}
C {devices/ipin.sym} -500 -560 0 0 {name=p1 lab=outp}
C {devices/ipin.sym} -500 -540 0 0 {name=p2 lab=outn}
C {devices/opin.sym} -480 -520 0 0 {name=p3 lab=cmfb}
C {devices/ipin.sym} -500 -500 0 0 {name=p4 lab=vocm}
C {devices/ipin.sym} -500 -480 0 0 {name=p5 lab=vbref}
C {devices/ipin.sym} -500 -470 0 0 {name=p12 lab=por}
C {devices/ipin.sym} -500 -460 0 0 {name=p6 lab=p1}
C {devices/ipin.sym} -500 -440 0 0 {name=p7 lab=p1b}
C {devices/ipin.sym} -500 -420 0 0 {name=p8 lab=p2}
C {devices/ipin.sym} -500 -400 0 0 {name=p9 lab=p2b}
C {devices/iopin.sym} -500 -380 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -500 -360 0 0 {name=p11 lab=vss}

T {sense CC, 2 x 50 fF per side} 0 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -300 0 0 {name=CC1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l1 lab=cmfb}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l2 lab=outp}
T {CC half, 1 Cu} -20 -230 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -300 0 0 {name=CC2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 -330 0 0 {name=l3 lab=cmfb}
C {devices/lab_pin.sym} 100 -270 0 0 {name=l4 lab=outp}
T {CC half, 1 Cu} 80 -230 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -300 0 0 {name=CC3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -330 0 0 {name=l5 lab=cmfb}
C {devices/lab_pin.sym} 200 -270 0 0 {name=l6 lab=outn}
T {CC half, 1 Cu} 180 -230 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -300 0 0 {name=CC4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -330 0 0 {name=l7 lab=cmfb}
C {devices/lab_pin.sym} 300 -270 0 0 {name=l8 lab=outn}
T {CC half, 1 Cu} 280 -230 0 0 0.15 0.15 {}

T {refresh CS, 2 x 50 fF each} 450 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 -300 0 0 {name=CS1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 -330 0 0 {name=l9 lab=pa_top}
C {devices/lab_pin.sym} 450 -270 0 0 {name=l10 lab=pa_bottom}
T {CS half, 1 Cu} 430 -230 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 -300 0 0 {name=CS2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 550 -330 0 0 {name=l11 lab=pa_top}
C {devices/lab_pin.sym} 550 -270 0 0 {name=l12 lab=pa_bottom}
T {CS half, 1 Cu} 530 -230 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 -300 0 0 {name=CS3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 650 -330 0 0 {name=l13 lab=pb_top}
C {devices/lab_pin.sym} 650 -270 0 0 {name=l14 lab=pb_bottom}
T {CS half, 1 Cu} 630 -230 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 -300 0 0 {name=CS4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 750 -330 0 0 {name=l15 lab=pb_top}
C {devices/lab_pin.sym} 750 -270 0 0 {name=l16 lab=pb_bottom}
T {CS half, 1 Cu} 730 -230 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 -300 0 0 {name=CS5 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 850 -330 0 0 {name=l17 lab=na_top}
C {devices/lab_pin.sym} 850 -270 0 0 {name=l18 lab=na_bottom}
T {CS half, 1 Cu} 830 -230 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 950 -300 0 0 {name=CS6 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 950 -330 0 0 {name=l19 lab=na_top}
C {devices/lab_pin.sym} 950 -270 0 0 {name=l20 lab=na_bottom}
T {CS half, 1 Cu} 930 -230 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 -300 0 0 {name=CS7 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1050 -330 0 0 {name=l21 lab=nb_top}
C {devices/lab_pin.sym} 1050 -270 0 0 {name=l22 lab=nb_bottom}
T {CS half, 1 Cu} 1030 -230 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 -300 0 0 {name=CS8 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1150 -330 0 0 {name=l23 lab=nb_top}
C {devices/lab_pin.sym} 1150 -270 0 0 {name=l24 lab=nb_bottom}
T {CS half, 1 Cu} 1130 -230 0 0 0.15 0.15 {}


T {Every switch is a minimum transmission gate. CS settles in well under 1 ns, and small gates keep the charge injection into cmfb low.} 0 -160 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l27 lab=pa_bottom}
C {devices/lab_pin.sym} -20 0 0 0 {name=l28 lab=p1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l29 lab=vocm}
C {devices/lab_pin.sym} 20 0 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 150 0 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 -30 0 1 {name=l31 lab=pa_bottom}
C {devices/lab_pin.sym} 130 0 0 0 {name=l32 lab=p1b}
C {devices/lab_pin.sym} 170 30 0 1 {name=l33 lab=vocm}
C {devices/lab_pin.sym} 170 0 0 1 {name=l34 lab=vdd}
T {CS to vocm, p1, minimum gate} 0 50 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l35 lab=pa_bottom}
C {devices/lab_pin.sym} 380 0 0 0 {name=l36 lab=p2}
C {devices/lab_pin.sym} 420 30 0 1 {name=l37 lab=outp}
C {devices/lab_pin.sym} 420 0 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 550 0 0 0 {name=MP2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 -30 0 1 {name=l39 lab=pa_bottom}
C {devices/lab_pin.sym} 530 0 0 0 {name=l40 lab=p2b}
C {devices/lab_pin.sym} 570 30 0 1 {name=l41 lab=outp}
C {devices/lab_pin.sym} 570 0 0 1 {name=l42 lab=vdd}
T {CS to outp, p2, minimum gate} 400 50 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l43 lab=pa_top}
C {devices/lab_pin.sym} 780 0 0 0 {name=l44 lab=p1}
C {devices/lab_pin.sym} 820 30 0 1 {name=l45 lab=vbref}
C {devices/lab_pin.sym} 820 0 0 1 {name=l46 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 950 0 0 0 {name=MP3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 970 -30 0 1 {name=l47 lab=pa_top}
C {devices/lab_pin.sym} 930 0 0 0 {name=l48 lab=p1b}
C {devices/lab_pin.sym} 970 30 0 1 {name=l49 lab=vbref}
C {devices/lab_pin.sym} 970 0 0 1 {name=l50 lab=vdd}
T {CS to vbref, p1, minimum gate} 800 50 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l51 lab=pa_top}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l52 lab=p2}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l53 lab=cmfb}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l54 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1350 0 0 0 {name=MP4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 -30 0 1 {name=l55 lab=pa_top}
C {devices/lab_pin.sym} 1330 0 0 0 {name=l56 lab=p2b}
C {devices/lab_pin.sym} 1370 30 0 1 {name=l57 lab=cmfb}
C {devices/lab_pin.sym} 1370 0 0 1 {name=l58 lab=vdd}
T {CS to cmfb, p2, minimum gate} 1200 50 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MN5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l59 lab=pb_bottom}
C {devices/lab_pin.sym} -20 200 0 0 {name=l60 lab=p2}
C {devices/lab_pin.sym} 20 230 0 1 {name=l61 lab=vocm}
C {devices/lab_pin.sym} 20 200 0 1 {name=l62 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 150 200 0 0 {name=MP5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 170 0 1 {name=l63 lab=pb_bottom}
C {devices/lab_pin.sym} 130 200 0 0 {name=l64 lab=p2b}
C {devices/lab_pin.sym} 170 230 0 1 {name=l65 lab=vocm}
C {devices/lab_pin.sym} 170 200 0 1 {name=l66 lab=vdd}
T {CS to vocm, p2, minimum gate} 0 250 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=MN6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l67 lab=pb_bottom}
C {devices/lab_pin.sym} 380 200 0 0 {name=l68 lab=p1}
C {devices/lab_pin.sym} 420 230 0 1 {name=l69 lab=outp}
C {devices/lab_pin.sym} 420 200 0 1 {name=l70 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 550 200 0 0 {name=MP6 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 170 0 1 {name=l71 lab=pb_bottom}
C {devices/lab_pin.sym} 530 200 0 0 {name=l72 lab=p1b}
C {devices/lab_pin.sym} 570 230 0 1 {name=l73 lab=outp}
C {devices/lab_pin.sym} 570 200 0 1 {name=l74 lab=vdd}
T {CS to outp, p1, minimum gate} 400 250 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 200 0 0 {name=MN7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=l75 lab=pb_top}
C {devices/lab_pin.sym} 780 200 0 0 {name=l76 lab=p2}
C {devices/lab_pin.sym} 820 230 0 1 {name=l77 lab=vbref}
C {devices/lab_pin.sym} 820 200 0 1 {name=l78 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 950 200 0 0 {name=MP7 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 970 170 0 1 {name=l79 lab=pb_top}
C {devices/lab_pin.sym} 930 200 0 0 {name=l80 lab=p2b}
C {devices/lab_pin.sym} 970 230 0 1 {name=l81 lab=vbref}
C {devices/lab_pin.sym} 970 200 0 1 {name=l82 lab=vdd}
T {CS to vbref, p2, minimum gate} 800 250 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 200 0 0 {name=MN8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l83 lab=pb_top}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l84 lab=p1}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l85 lab=cmfb}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l86 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1350 200 0 0 {name=MP8 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 170 0 1 {name=l87 lab=pb_top}
C {devices/lab_pin.sym} 1330 200 0 0 {name=l88 lab=p1b}
C {devices/lab_pin.sym} 1370 230 0 1 {name=l89 lab=cmfb}
C {devices/lab_pin.sym} 1370 200 0 1 {name=l90 lab=vdd}
T {CS to cmfb, p1, minimum gate} 1200 250 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MN9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l91 lab=na_bottom}
C {devices/lab_pin.sym} -20 400 0 0 {name=l92 lab=p1}
C {devices/lab_pin.sym} 20 430 0 1 {name=l93 lab=vocm}
C {devices/lab_pin.sym} 20 400 0 1 {name=l94 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 150 400 0 0 {name=MP9 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 370 0 1 {name=l95 lab=na_bottom}
C {devices/lab_pin.sym} 130 400 0 0 {name=l96 lab=p1b}
C {devices/lab_pin.sym} 170 430 0 1 {name=l97 lab=vocm}
C {devices/lab_pin.sym} 170 400 0 1 {name=l98 lab=vdd}
T {CS to vocm, p1, minimum gate} 0 450 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 400 0 0 {name=MN10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 1 {name=l99 lab=na_bottom}
C {devices/lab_pin.sym} 380 400 0 0 {name=l100 lab=p2}
C {devices/lab_pin.sym} 420 430 0 1 {name=l101 lab=outn}
C {devices/lab_pin.sym} 420 400 0 1 {name=l102 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 550 400 0 0 {name=MP10 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 370 0 1 {name=l103 lab=na_bottom}
C {devices/lab_pin.sym} 530 400 0 0 {name=l104 lab=p2b}
C {devices/lab_pin.sym} 570 430 0 1 {name=l105 lab=outn}
C {devices/lab_pin.sym} 570 400 0 1 {name=l106 lab=vdd}
T {CS to outn, p2, minimum gate} 400 450 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 400 0 0 {name=MN11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 1 {name=l107 lab=na_top}
C {devices/lab_pin.sym} 780 400 0 0 {name=l108 lab=p1}
C {devices/lab_pin.sym} 820 430 0 1 {name=l109 lab=vbref}
C {devices/lab_pin.sym} 820 400 0 1 {name=l110 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 950 400 0 0 {name=MP11 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 970 370 0 1 {name=l111 lab=na_top}
C {devices/lab_pin.sym} 930 400 0 0 {name=l112 lab=p1b}
C {devices/lab_pin.sym} 970 430 0 1 {name=l113 lab=vbref}
C {devices/lab_pin.sym} 970 400 0 1 {name=l114 lab=vdd}
T {CS to vbref, p1, minimum gate} 800 450 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 400 0 0 {name=MN12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l115 lab=na_top}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l116 lab=p2}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l117 lab=cmfb}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l118 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1350 400 0 0 {name=MP12 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 370 0 1 {name=l119 lab=na_top}
C {devices/lab_pin.sym} 1330 400 0 0 {name=l120 lab=p2b}
C {devices/lab_pin.sym} 1370 430 0 1 {name=l121 lab=cmfb}
C {devices/lab_pin.sym} 1370 400 0 1 {name=l122 lab=vdd}
T {CS to cmfb, p2, minimum gate} 1200 450 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MN13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l123 lab=nb_bottom}
C {devices/lab_pin.sym} -20 600 0 0 {name=l124 lab=p2}
C {devices/lab_pin.sym} 20 630 0 1 {name=l125 lab=vocm}
C {devices/lab_pin.sym} 20 600 0 1 {name=l126 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 150 600 0 0 {name=MP13 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 570 0 1 {name=l127 lab=nb_bottom}
C {devices/lab_pin.sym} 130 600 0 0 {name=l128 lab=p2b}
C {devices/lab_pin.sym} 170 630 0 1 {name=l129 lab=vocm}
C {devices/lab_pin.sym} 170 600 0 1 {name=l130 lab=vdd}
T {CS to vocm, p2, minimum gate} 0 650 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 600 0 0 {name=MN14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l131 lab=nb_bottom}
C {devices/lab_pin.sym} 380 600 0 0 {name=l132 lab=p1}
C {devices/lab_pin.sym} 420 630 0 1 {name=l133 lab=outn}
C {devices/lab_pin.sym} 420 600 0 1 {name=l134 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 550 600 0 0 {name=MP14 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 570 0 1 {name=l135 lab=nb_bottom}
C {devices/lab_pin.sym} 530 600 0 0 {name=l136 lab=p1b}
C {devices/lab_pin.sym} 570 630 0 1 {name=l137 lab=outn}
C {devices/lab_pin.sym} 570 600 0 1 {name=l138 lab=vdd}
T {CS to outn, p1, minimum gate} 400 650 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 600 0 0 {name=MN15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 1 {name=l139 lab=nb_top}
C {devices/lab_pin.sym} 780 600 0 0 {name=l140 lab=p2}
C {devices/lab_pin.sym} 820 630 0 1 {name=l141 lab=vbref}
C {devices/lab_pin.sym} 820 600 0 1 {name=l142 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 950 600 0 0 {name=MP15 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 970 570 0 1 {name=l143 lab=nb_top}
C {devices/lab_pin.sym} 930 600 0 0 {name=l144 lab=p2b}
C {devices/lab_pin.sym} 970 630 0 1 {name=l145 lab=vbref}
C {devices/lab_pin.sym} 970 600 0 1 {name=l146 lab=vdd}
T {CS to vbref, p2, minimum gate} 800 650 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 600 0 0 {name=MN16 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l147 lab=nb_top}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l148 lab=p1}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l149 lab=cmfb}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l150 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1350 600 0 0 {name=MP16 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 570 0 1 {name=l151 lab=nb_top}
C {devices/lab_pin.sym} 1330 600 0 0 {name=l152 lab=p1b}
C {devices/lab_pin.sym} 1370 630 0 1 {name=l153 lab=cmfb}
C {devices/lab_pin.sym} 1370 600 0 1 {name=l154 lab=vdd}
T {CS to cmfb, p1, minimum gate} 1200 650 0 0 0.2 0.2 {}
T {power-on reset: outputs to vocm and cmfb to vbref, so CC and CS start charged to vocm - vbref} 0 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=MNRSTP L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l901 lab=outp}
C {devices/lab_pin.sym} -20 900 0 0 {name=l902 lab=por}
C {devices/lab_pin.sym} 20 930 0 1 {name=l903 lab=vocm}
C {devices/lab_pin.sym} 20 900 0 1 {name=l904 lab=vss}
T {8 um, holds the OTA output at vocm against the start-up imbalance} 60 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MPRSTP L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l905 lab=outp}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l906 lab=porb}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l907 lab=vocm}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l908 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 900 0 0 {name=MNRSTN L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 870 0 1 {name=l909 lab=outn}
C {devices/lab_pin.sym} 280 900 0 0 {name=l910 lab=por}
C {devices/lab_pin.sym} 320 930 0 1 {name=l911 lab=vocm}
C {devices/lab_pin.sym} 320 900 0 1 {name=l912 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 1000 0 0 {name=MPRSTN L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 970 0 1 {name=l913 lab=outn}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l914 lab=porb}
C {devices/lab_pin.sym} 320 1030 0 1 {name=l915 lab=vocm}
C {devices/lab_pin.sym} 320 1000 0 1 {name=l916 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 900 0 0 {name=MNRSTC L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 870 0 1 {name=l917 lab=cmfb}
C {devices/lab_pin.sym} 580 900 0 0 {name=l918 lab=por}
C {devices/lab_pin.sym} 620 930 0 1 {name=l919 lab=vbref}
C {devices/lab_pin.sym} 620 900 0 1 {name=l920 lab=vss}
T {reset only, gate node} 660 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=MPRSTC L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 970 0 1 {name=l921 lab=cmfb}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l922 lab=porb}
C {devices/lab_pin.sym} 620 1030 0 1 {name=l923 lab=vbref}
C {devices/lab_pin.sym} 620 1000 0 1 {name=l924 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 900 0 0 {name=MPORB_P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 870 0 1 {name=l925 lab=vdd}
C {devices/lab_pin.sym} 880 900 0 0 {name=l926 lab=por}
C {devices/lab_pin.sym} 920 930 0 1 {name=l927 lab=porb}
C {devices/lab_pin.sym} 920 900 0 1 {name=l928 lab=vdd}
T {local inverter for porb} 960 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=MPORB_N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 970 0 1 {name=l929 lab=porb}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l930 lab=por}
C {devices/lab_pin.sym} 920 1030 0 1 {name=l931 lab=vss}
C {devices/lab_pin.sym} 920 1000 0 1 {name=l932 lab=vss}
