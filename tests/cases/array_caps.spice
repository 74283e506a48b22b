* array_caps.spice - two arrays with unequal branch counts, for netlist_caps.py
* Side P: CIN 2, CD 1, CB 3, CF1 5, CA 2, CF2 4 units
* Side N: CIN 3, CD 2, CB 1, CF1 6, CA 1, CF2 3 units
* A dummy and a CMFB sense capacitor must not count. The wiring of the first
* integrator: CB P +4 fF, CB N +2 fF and CF1 P +4 fF, CF1 N -1.5 fF between the
* plates, with the other side's plates counted negative. 19 fF (P) and 14 fF
* (N) from the summing nodes to ground.

.subckt natif_int1 inp inn lpp lpn outp outn vicm vdd vss p1 p2 p2e
X0 a_top_p p2e sump vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X1 a_top_n p2e sumn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X2 a_top_p p1 vicm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X3 a_in_p p1 inp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X4 a_in_p p2 inn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X5 a_in_n p1 inn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X6 inp p2 a_in_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X7 a_d_p p1 outp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X8 a_d_p p2 outn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X9 a_d_n p1 outn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X10 a_d_n p2 outp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X11 a_b_p p1 lpp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X12 a_b_p p2 lpn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X13 a_b_n p1 lpn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X14 a_b_n p2 lpp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X20 a_top_p a_in_p sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X21 a_top_p a_in_p sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X22 a_top_n a_in_n sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X23 a_top_n a_in_n sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X24 a_in_n a_top_n sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X25 a_top_p a_d_p sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X26 a_top_n a_d_n sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X27 a_top_n a_d_n sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X28 a_top_p a_b_p sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X29 a_top_p a_b_p sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X30 a_top_p a_b_p sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X31 a_top_n a_b_n sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X40 sump outp sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85 m=5
X41 sumn outn sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X42 sumn outn sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X43 outn sumn sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X44 sumn outn sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X45 sumn outn sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X46 sumn outn sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X50 vss vss sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X51 cmfb outp sky130_fd_pr__cap_mim_m3_1 l=7 w=7
C1 a_b_p a_top_p 5f
C2 a_top_n a_b_n 0.002p $ **FLOATING
C3 sump outp 7f
C4 sump outn 3f
C5 outp sumn 1f
C6 sump vss 11f
C7 sump sumn 4f
C8 vdd sumn 6f
C9 inp vss 9f
C10 a_top_p a_b_n 1f
C11 outp a_top_n 0.5f
.ends

.subckt natif_array2 bpp bpn outp outn sump sumn vicm por p1 p1b p2 p2b p1e p2e vdd vss
XMTOPp topp p2e sump vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
XMTOPn topn p2e sumn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1
XMNAp1 bottom_ap p1 bpp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=3
XMPAp2 bpn p2b bottom_ap vdd sky130_fd_pr__pfet_01v8 L=0.15 W=24 nf=6
XMNAn1 bottom_an p1 bpn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=3
XMPAn2 bpp p2b bottom_an vdd sky130_fd_pr__pfet_01v8 L=0.15 W=24 nf=6
XCAP1 topp bottom_ap sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=2 m=1
XCAN1 topn bottom_an sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCF2P1 sump outp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCF2P2 sump outp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCF2P3 sump outp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCF2P4 sump outp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCF2N1 sumn outn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCF2N2 sumn outn
+ sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCF2N3 sumn outn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
.ends
